# Node guesses of the benches' front ends

GUESS_SOURCES := mk/guess.mk scripts/frontend_guess.py benches/frontend_guess.csv build/spice/fe_core.spice build/spice/fe_bias.spice
GUESSES := build/guess/loop.inc build/guess/ctat.inc build/guess/charge.inc build/guess/recovery.inc \
  build/guess/startup.inc build/guess/model.inc

.PHONY: guesses

all: guesses

guesses: $(GUESSES)

# Cells at the top, loop broken at vgn
build/guess/loop.inc: $(GUESS_SOURCES)
	$(PYTHON) scripts/frontend_guess.py $@ --instance '' --alias vgn_ota=vgn --alias dump_ref=vcm \
	  --alias bias_sink=xbias.vbn --alias sum_mid=xbias.qm --alias dump_mid=xbias.qm

# Cells at the top, loop broken at the CTAT amplifier's sense input, first integrator around them
build/guess/ctat.inc: $(GUESS_SOURCES)
	$(PYTHON) scripts/frontend_guess.py $@ --instance '' --integrator --alias sense=rctat \
	  --alias ictat_source=ictat

# One frontend behind meters on both outputs, first integrator around it
build/guess/charge.inc: $(GUESS_SOURCES)
	$(PYTHON) scripts/frontend_guess.py $@ --instance xfe --port iptat=iptat_fe --port ictat=ictat_fe \
	  --integrator --alias iptat=iptat --alias ictat=ictat --alias sum_steer=sum

# Two loaded front ends, thermal nodes only
build/guess/recovery.inc: $(GUESS_SOURCES)
	$(PYTHON) scripts/frontend_guess.py $@ --instance xvgn.xfe --instance xvbp.xfe --thermal-only

# Two front ends started from power-down, thermal nodes only
build/guess/startup.inc: $(GUESS_SOURCES)
	$(PYTHON) scripts/frontend_guess.py $@ --instance xcold.xfe --instance xagain.xfe --thermal-only

# The model's loaded front end, the load stand-ins guessed like the nets they copy
build/guess/model.inc: $(GUESS_SOURCES)
	$(PYTHON) scripts/frontend_guess.py $@ --instance xfront.xfe --port vcm_sc=xfront.vcm_sc --alias xfront.dump_ref=vcm \
	  --alias xfront.bias_sink=xbias.vbn --alias xfront.sum_mid=xbias.qm --alias xfront.dump_mid=xbias.qm
