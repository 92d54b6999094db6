# Design failures

Each entry gives what went wrong in a first cut, its cause, and the fix now in the design.

## Comparator kept its last decision for inputs up to 20 mV

The StrongARM's outputs drove a NAND set-reset latch directly. The NAND gate whose output was
low loaded its input with a channel under the gate, and the other did not, so the output node
of the previous winner discharged faster and the comparator repeated its last decision. Inputs
of 10 to 20 mV were decided wrongly in a bench at tt. The outputs now drive two equal
inverters, which are in the same state during every reset, and a NOR latch follows them.
Decisions at 2 mV are now correct, also with a 2 ns time step.

## Dumper overshot by up to 0.4 V after a bit change

The dumper's Miller capacitor ran from the gain-stage node to the first-stage output. That node
was charged only by its 0.125 uA load when the follower needed more gate voltage, so the first
stage saturated and the dump node overshot. The capacitor now runs from the buffered output,
and the dump node returns within 1 mV about 250 ns after each bit change.

## Loop gain of OTA2 read 448 degrees of phase margin

In the charge-transfer phase, Cs ties vcm (OTA2's + input) into the loop, so a probe at the
inverting input alone did not open the whole loop. Every amplifier bench now takes the loop
gain across the differential input, and prints 0 if the loop gain does not start near 0 deg.

## OTA2 slewed with Cs = 0.5 pF and C_I2 = 1.0 pF

A step of v1 - vcm above 0.3 V moved more charge than the 1.3 uA pull-up of the output stage
delivers in one phase, leaving 20 to 170 mV of residue. Both capacitors were halved (0.25 pF and
0.5 pF), which keeps g2 = 0.5 and settles every step within the first integrator's swing.

## Co-simulated logic hung ngspice with a 37-bit output vector

The Icarus shim of d_cosim carries each port in one 32-bit word, and a wrapper with 37 output
bits hung the simulator. mu was taken out of the output vector. The wrapper prints it, with the
temperature code and the flags, in one log line whenever ready pulses.

## Logic routing left thousands of Metal2 violations

The stock flow's tracks miss the IHP cells' grid, and detailed routing ended with 1.5 to 2.9
thousand violations after about 15 minutes. The flow now uses its own track and global-route
files with area-oriented synthesis, and routes clean in under 10 minutes.

## Hold slack at the fast corner was 0.044 ns

With the 5 % derate the fast corner had almost no hold margin. The flow's hold margin was
raised to 0.3 ns, which leaves 0.28 ns after routing.

## Whole-circuit transient stopped with 'timestep too small'

About 1 ns after a falling clock edge, that is just after a comparator decision, ngspice stopped
with 'timestep too small' and named an npn13G2 on vbe, whenever the time step was allowed to
grow past about 20 ns between edges. Tighter tolerances, gear of order 1, trapezoidal
integration and switching off self-heating did not help. The whole-circuit benches hold the
step to 10 ns, which runs through, at the cost of about 290 timepoints per clock period.

## Mirror loop had too little transconductance

N1 and N2 at 30 um by 50 um sat in moderate inversion with body effect (Vgs 0.89 V), which gave
a differential transconductance of 1.2 uS and a 33 kHz unity-gain frequency. At 100 um by
15 um (the same 1500 um2) they stay near weak inversion, and the transconductance is 3.3 uS.

## Mirror loop phase margin of 2 deg

The vgp pole near 210 kHz sat just above a right-half-plane zero, the OTA gave only 6 uS, and
R_z was below 1/gm. Smaller PMOS signal units (2.5 um by 14 um), a wider OTA input pair and
R_z = 139 kOhm (about 1.7/gm, a left-half-plane zero) gave 68 to 70 deg.

## Loop bench broke the loop on the wrong side of C_c

With C_c on the gate side of the probe, the loop gain showed a right-half-plane pole, because
C_c then closed a local positive loop through N2 and d2 outside the probe. The loop is now
broken at fe_ota's output, with C_c on the amplifier side.

## V_REF followed vgn and cut the phase margin to 32 to 43 deg

V_REF carries the replica current of N3, whose gate is vgn, and follows vgn at 0.69 V/V. This
positive path cut the phase margin to 32 to 43 deg. V_REF now reaches the OTA through one bent
rppd of 3.2 MOhm and 0.49 pF, a pole near 100 kHz, and the loop has 68 to 70 deg at every corner.

## Start-up took 65 us

Holding d2 low during start-up needed a large current overshoot to recharge C_c afterwards.
d2 is now tied to V_REF from enable until the start-up latch flips, and the start-up source
gives about 3 uA, so the PTAT current settles in 30 to 45 us.

## Start-up latch tripped at 2.5 times the final current

The first pull-down of the latch was 3.7 uA. A longer device (l = 140 um) gives 0.5 uA, so the
latch flips near a third of the final current, as planned.

## NC2 in triode at fast_hot

With the NMOS cascode bias device at 1 um by 40 um, N1 took 0.37 V of drain voltage and left
NC2 0.11 V. At 1 um by 25 um both stay saturated.

## Front end crawled for 140 us after a short power-down with d2 high

R_z kept C_c charged with a time constant near 0.8 us, so the loop started from a wrong state.
A clamp now discharges the node between C_c and R_z in power-down, the d2 switch is gated by
en as well, and the filtered V_REF is clamped too.

## Loop bench settled in the zero-current state

Node guesses taken at tt led the operating point to the zero-current state at the other
corners, and at 110 C the npn13G2 self-heating model returned NaN. The loop bench now guesses
every node from its settled start-up value for the corner, gives every npn thermal node a
zero-rise guess, and voids the run when the operating point carries no current.

## Self-biased loop stayed starved after a kick on vgn

After the one-shot start-up had switched off, a 1 us pull of vgn to vss through 10 kOhm left the
loop at zero current (10 uV across R_PTAT 100 us later). The same pull on vbp recovered in
50 us at tt. Three attempts led to the re-armed start-up now in fe_startup.

1. A 21 nA sink on the latch node x, mirrored from a diode stack that flows only while enabled.
   The vgn kick recovered in 67 us, but after the vbp kick the loop settled at 2 % of its
   current, where MK's 30 nA still held x above the sink.
2. A separate detector (one bias unit against a 63 nA sink) that also cleared the filtered
   V_REF while starved. The first start-up itself then failed in a relaxation cycle.
3. The sink on x at five times the stack current (105 nA at tt, 5 to 9 % of MK running).
   Both kicks recover at every corner, in 31 to 98 us (bench recovery). The re-armed start
   takes longer than the 50 us planned for a recovery, so the project's row is set at the
   100 us that a start-up with its own settling needs, and the plan's 50 us is not met.

The stack and the sink draw about 0.13 uA at tt while enabled, against the 10 nA planned for
the start-up branch, because a sink that is smaller than MK in the starved state cannot
re-arm.

## Repeated request started 7 us slower than a cold start

A front end enabled again 1 us after a report starts with vcm, the thermal nodes and the
unclamped bias nodes where the report left them. It settled in 52 us at slow_cold against 45 us
from cold. The one-shot flipped on the replica current while d2 was tied to the unfiltered
V_REF and the filtered V_REF still lagged (0.94 V against 1.44 V at slow_cold), so the OTA
pulled vgn down at once and the loop nearly starved before it climbed back. The V_REF filter is
now bypassed while the start-up runs, so d2, V_REF and the OTA input agree at the flip. Both
cases settle in 33 to 43 us at every corner (bench startup).

## Comparator drew 30 uA in power-down after a vdda ramp

With enable low the clock is gated low, so the comparator's latch input stayed high and the
StrongARM sat in its evaluate phase with every input below threshold. After vdda ramped up
from zero, the simulation left its two outputs at a symmetric middle level, and the output
inverters conducted about 30 uA at fast_hot. From a direct operating point the same bench gave
7.2 nA. The comparator is now held in reset while enable is low, en_b forces the SR latch and
bs, and a small latch in the clock generator arms the comparator only after the first high
clock, so its first evaluation follows a full precharge. The bench gives 81.7 nA at fast_hot,
47.3 nA at tt and 2.2 nA at slow_cold.

## OTA2 slewed at 0.75 uA

With a two-unit tail and a four-unit output stage, the largest v1 - vcm step (0.4 V) left
59 mV of residue at tt, and a smaller Miller capacitor made it worse. The first stage slewed
deep and the output overshot while the gain-stage node recovered. ota_sc now has a one-unit
tail and a five-unit output stage at the same 0.75 uA, which leaves 8.4 mV at tt and 1.5 mV at
slow_cold.

## Comparator could not resolve 30 mV with a strong tail

With the 4 um tail, p and q emptied within 1 ns, so the input pair had no time to set the
decision, and inputs of 20 to 100 mV were decided the same way. A weak tail (0.5 um by 3 um)
decides 2 mV correctly at every corner with a stiff v1. Kickback on vcm recovers through
about 400 kOhm and 2.4 pF, so a 2 um tail made 2 of 8 decisions wrong at slow_cold and a 4 um
tail 2 of 8 at fast_hot. With v1 returned through C1 to a 10 kOhm source, 10 mV is still decided
wrongly at tt. The modulator's loop shapes such a threshold shift like any other quantizer
error, and the comparator bench drives v1 stiffly.

## Level shifter outputs conducted through their slow edge

The 4 um by 2 um output inverters of level_up conducted through the slow rise of node_a and
drew 0.61 uA at tt. At 1 um and 0.5 um they draw 0.17 uA. Narrower pull-downs made it worse,
because the contention lasted longer. The switching current of the shifters, clock generator,
comparator and steering drivers fell from 1.14 to 0.68 uA at tt (bench switching).

## Drawn core failed latch-up rules on its first cut

LU.b failed because the right-hand mirror devices were more than 20 um from the only
substrate tie, and LU.a because the middle of the PMOS cascodes was 20.5 um from both NWell
ties. Substrate tie rows now run above and below the mirror row, with a third NWell tie row
between the PMOS rows.

## Extracted core had no operating point

The extracted fe_core kept its zero-bias npn13G2 dummies, and with self-heating the operating
point failed with 'temperature limiting function received NaN'. The simulated extraction now
drops every device whose terminals are all on one net, which carries no current. At fast_hot
each npn13G2 thermal node must also start at zero rise, and signoff rewrites a drawn cell's
inner node xcore.xN.t into xcore.xN_t, which does not exist. The npn13G2 units are therefore
named with a dash, Q1-n, Q8-n and QC-n, in the schematic, and the extracted instances get the
same names from the net on their base, so one nodeset line serves both netlists.

## Wire loads of the schematic were far too small

The extracted core has 335 fF on vgn, 149 fF on vgp and 72 fF on d2, against the 10, 10 and
5 fF estimated in the schematic. The kit's Magic rules give every gate area its
poly-to-substrate capacitance, which is most of vgn's (316 fF under N1 and N2). The mirror loop
keeps 62 to 65 deg with the extracted core.

## Untrimmed error of +3.4 C at tt and +5.7 C at fast_hot

The first circuit drew I_CTAT from the first integrator's summing node. OTA1 let that node sag
about 12 mV below vbe during every bit-1 ramp, because its Miller capacitor is charged while v1
ramps, so I_CTAT reached the integrator about 2.3 % low at every corner, and R_CTAT's body was
recharged at each 0-to-1 change. At fast_hot the lower VBE of the bcs bipolar corner added
about 2 C more. A CTAT source now forces VBE across R_CTAT outside the integrator, both currents
reach the summing node as cascoded drains, and sum and dump both sit at vcm. The charge that
each bit delivers is within 0.06 % of I x T at every corner (bench charge), and the early
result reads +0.22 C at tt, -0.48 C at slow_cold and +1.95 C at fast_hot (bench early).

## CTAT loop had 47 deg of phase margin

With R_z at 400 kOhm (about 1.5/gm2), the NMOS load mirror of the CTAT amplifier (660 um2 of
gate) and the rctat node put poles close to the 130 kHz crossover. R_z of 1 MOhm puts the zero
near 0.36 MHz and gives 61 to 63 deg at every corner.

## CTAT bench settled in a zero-current state

The first ctat bench guessed only the front-end nodes, and its operating point landed at vbe
0.17 V with NaN from the npn13G2 self-heating model. It now guesses the amplifier, OTA1 and
dumper nodes from settled values at each corner. Those values came from a transient with a
10 kOhm DC return, because in a transient the 1e12 H inductor of the AC bench is open and OTA1
integrated I_CTAT into its rail.

## Charge bench first read I_PTAT as 1.5 nA

While the integrator reset was on, dac_steer's reset switch carried the current around a meter
placed at the summing node. The DC meters now sit on the front end's two outputs.

## Bias units on vbp slowed the start-up

The two bias-unit gates of the CTAT amplifier on vbp, which sits in the V_REF path, made the
start-up at tt 0.5 to 1.3 us slower. The modulator stand-in of the front-end benches now
carries the real count of 24 bias units (OTA1 14, dumper 4, ota_sc 6) instead of 32.

## Whole-circuit runs take more than the planned CPU

The first circuit took about 42 minutes of CPU for an early result (210,000 timepoints for
310 us, 12 ms each), against 15 planned. About 560 of every 660 timepoints per clock period
fell in the 50 ns after the two clock edges, where the level shifters, the clock generator, the
comparator and the steering drivers switch in cascade. At reltol 1e-3 with a 50 ns step limit, the
repaired circuit's early result took 19 to 22 minutes of CPU at the three corners, with about
89,000 timepoints at 14 ms each: the timepoints fell by more than half, but the CTAT source and
ota_sc made each one dearer. No switching stage has been removed from the clock edges yet.

The looser setting also fails its own test. Against a run at reltol 1e-4 with a 10 ns step
on the same circuit, reltol 1e-3 with a 50 ns step moved the decoded code by 8 codes at tt
(1742 against 1734), 10 at slow_cold (-1311 against -1301) and 23 at fast_hot (7165 against
7188), where at most 3 codes (0.05 C) are allowed. A 50 ns step at reltol 1e-4 alone took more
than 53 minutes of CPU and was stopped unfinished, no faster than the 10 ns run. The early and
report benches are therefore back at reltol 1e-4 with a 10 ns step: 51 to 52 minutes of CPU for
about 205,000 timepoints at each corner, on a loaded machine. The plan's 15 and 25 minutes are
not met.

On a host that ran the same decks 2.4 to 2.6 times slower than the host of the CI run of
8d2ffb4, the CI run of a5d3858 failed. The agreement bench, which simulates the same whole
report as the report bench, passed its 50-minute time-out, and the recovery bench at slow_cold
passed its default 30 minutes. Both benches now have longer time-outs: 115 minutes for the
agreement bench, the report bench's own, and 60 minutes for the recovery bench. With them the
CI run of a3992a7 ended green, with the same figures, but it took 123 minutes. On such a host
the whole-circuit CPU is over CI's limit as well as over the plan.

## Start-up bench operating point needs the transient fallback

The sign-off run notes that the start-up bench's operating point converged only through
ngspice's transient fallback, so a node may start unsettled. The bench still starts both front
ends from power-down and measures settling from the enable edge. Not fixed yet.

## Cold start failed at slow MOS, -20 C and 3.63 V

At the crossing of the slow corner with the highest supply (make crossings), the front end
started from cold, the one-shot flipped at 4 us, and the loop then settled with the replica N3
and MK running while the core carried no PTAT current. The one-shot stays latched, and the
re-arm watches MK, so it never fires. A repeated request at the same crossing settled in 70 us.
One trial moved the one-shot's detector MK from 12 bias units on vbp to two signal units on
vgp, so that it sees the core's current, with MD lengthened to 420 um for a flip near a third
of I_PTAT. Every start then failed, at tt too, and the mirror loop lost 6 to 9 deg to the extra
load on vgp, so the trial was dropped.

Cause: the start-up source keeps raising vgn while N3 discharges about 3 pF of bias gates on
vbp, so by the time MK reaches the latch threshold vgn stands about 0.3 V above its settled
value. d2 is then left above V_REF, the OTA drives the loop towards the zero-current state, and
each re-arm takes the latch node x only to mid-rail, where the weak latch does not flip back and
the d2 preset never engages. The same cause made the extracted core start slowly (see "Start-up
failed with the extracted core in the sensor's benches").

Fix (fe_startup): a 1 pF cap_cmim CK from xb to vgn, so that when the latch flips, xb falls by
vdda and takes the overshoot off vgn; the latch's pull-up MIP made strong (2/0.5 um) and its
pull-down MIN weak (0.5/4 um), so its threshold sits near the source's turn-on and a re-arm
flips it fully and presets d2. The recovery bench now also starts every npn13G2 thermal node at
zero rise, as the loop bench does, because its power-down operating point could fail at -20 C
without it.

## First integrator had 36 deg of phase margin at slow MOS with fast passives

In bit 1, OTA1's output sources I_CTAT through C1, and that current comes from the PMOS output
source M7, so the gain device M6 keeps only what is left. At ss MOS with bcs passives, -20 C and
2.97 V, M7's 10 units gave 1.056 uA against 0.891 uA of I_CTAT, so M6 was left with 0.165 uA
and 5.3 uS (32.6 uS in bit 0), and the second pole fell below the crossover (36.4 deg, bench
ota1). With a diagnostic source restoring M6's current and the follower still on the summing
node, bit 1 had 80 deg, so capacitance was not the cause. R_z could not help, because 1/gm2
differed ninefold between the bits (27, 36 and 30 deg at 400, 585 and 900 um of rppd). One bias
unit moved from the tail to M7 (3 and 11 units, still 14 in all) and Cc rose from 0.17 to
0.20 pF. The ota1 bench (schematic) then gave 62.5 deg at that crossing and 85 to 91 deg at the
other six corners, with OTA1's supply current unchanged.

## The decoded early result cannot judge a looser tolerance

An earlier trial with trtol = 40 gave exactly the same timepoints as the default of 7. The
reason is in ngspice itself: with any XSPICE device in the circuit (the co-simulated logic and
its bridges), it lowers trtol to 1 for the whole run unless `set xtrtol` overrides it. Every
whole-circuit run therefore works at a truncation tolerance seven times tighter than the block
benches, which have no XSPICE device.

On 20 us of the early deck at tt, xtrtol = 7 cut the CPU time from 70 to 40 s (7,019 against
12,335 accepted timepoints), xtrtol = 3 to 49 s, trap integration with xtrtol = 7 to 33 s, and
KLU alone to 64 s with the same timepoints. Raising itl4 to 30 or 100 changed nothing, and
chgtol = 1e-16 raised the CPU time to 156 s. The whole early deck with xtrtol = 7 (schematic
core, circuit of 3dafe0d) decoded 1747, -1299 and 7196 at tt, slow_cold and fast_hot, against
1734, -1301 and 7188 at the tight setting, and with a 50 ns step as well 1742, -1306 and 7173.

The tight setting moves as much on its own. With the extracted core (circuit of cd6bfe5) the
tight early deck decoded 1767 at tt and 7191 at fast_hot. Holding the step to 9.9 ns instead of
10 ns gave 1760 and 7183, and a 5 ns print step gave 1752 at tt. A 256-bit sinc2 window of a
second-order modulator keeps a quantization error of a few codes that depends on the exact
bitstream, and a change far below the tolerance of either setting gives another bitstream. The
3-code test can't separate a looser setting from that, so no looser setting was adopted: the
whole-circuit runs stay at reltol 1e-4, trtol 1 and a 10 ns step. They now solve with KLU,
which is no tolerance: the whole early deck at tt took 1,122 s of CPU with KLU (207,061
timepoints, decoding 1749) against 1,226 s with the default solver (207,649 timepoints,
1767), on a machine running four to seven other simulations. The KLU run also carried the
mended OTA1.

## Loop and CTAT benches found no operating point at the hot crossings

At 110 C and 2.97 V the guess for fe_ota's tail (vdda less 1.6 V, fitted at 3.63 V) was 0.5 V
low, and Newton ended in NaN from the npn13G2 self-heating model. The tail follows V_REF as
well as vdda, so its guess is now a line in vdda through the settled values at both supply
ends (the charge bench takes the same line). With slow npn13G2 at 110 C, Newton in ngspice 45
does not converge even from the exact settled values, and gmin or source stepping end in the
zero-current state; a single diode-connected npn13G2 at 0.1 uA fails the same way from 80 C
up. Both benches now fall back on a 150 us power-up transient with a 20 us supply ramp, and a
200 kOhm resistor across OTA1's 1e12 H inductor lets the ctat bench settle there. That
operating point matched a DC temperature sweep within 2.4 uV at the summing node, and the loop
and ctat benches read 65.7 and 65.2 deg there (schematic cells around the extracted core).
Both benches now also refuse an operating point where d2 or the summing node sits more than
10 mV from its reference.

## Start-up failed with the extracted core in the sensor's benches

With fe_core's layout key in the sensor's configuration, every bench simulated the extracted
core (CI run of 34176e7). The cold start then took 71.4 us at tt against 50 (44.1 and 46.6 us
at slow_cold and fast_hot), 14 of the 20 mismatch samples did not start at -20 C, and the loop
took 124, 128 and 82 us to recover after the kicks at tt, slow_cold and fast_hot. The extraction
puts about 335 fF on vgn, 149 fF on vgp and 72 fF on d2, against wire loads of 10, 10 and 5 fF
in the schematic, and the one-shot start-up was sized for the lighter nodes. The layout key was
taken out again, so the sensor's benches simulate the schematic core until the start-up is
mended for the drawn one. The same run's whole-circuit figures with the extracted core were
9.34 uA of active current, early codes 1755, -1304 and 7193, and a report code of 1744.

Fix: the kick capacitor and the latch threshold of "Cold start failed at slow MOS, -20 C and
3.63 V". With the extracted core
in every bench (signoff sim, one bench at one corner), the cold and repeated starts settle in
33.9 and 30.0 us at tt, 41.7 and 35.3 us at slow_cold and 24.1 and 26.2 us at fast_hot, every
mismatch sample starts at -20 C, and the loop recovers from the kicks in 75.6, 97.3 and 61.5 us
at tt, slow_cold and fast_hot. CK loads vgn, and the mirror loop's phase margin with the
extracted core fell from 63.3, 64.2 and 61.1 deg to 61.5, 62.3 and 59.3 deg. The layout key is
back in the sensor's configuration (CI run of 2842121, every transistor row met at the three
corners).

## Trimmed mismatch error over 2 C at the slow and fast corners

The mismatch bench's 20 samples, held to the specification's trimmed limit at slow_cold and
fast_hot as well as at tt (signoff sim, extracted core), read 3 sigma of 2.11 C at -20 C at
slow_cold and 2.44 C at 110 C at fast_hot. The sigma is the same at every corner (0.46 C hot,
0.32 C cold); the mean moves. At tt both ends read high after the 27 C trim (+0.47 C at 110 C,
+0.73 C at -20 C), a bow of the bitstream mean in temperature that no value of A removes, far
above the 0.1 C of curvature that the plan budgets. The process corners tilt it: -0.49 and
+1.16 C at slow_cold, +1.06 and +0.46 C at fast_hot. The bow depends on a, the ratio of
R_CTAT to R_PTAT, which the Python model refits; not mended yet, listed in signoff/pending.

## PMOS signal units at twice the overdrive started into a high-current state

The signal units P1, P2, P_DAC and P_C were lengthened to raise their overdrive, so that less of
their threshold mismatch reaches I_PTAT as gm/Id times dVT and survives the trim. The old units
(two of W 1.25 um, L 14 um a group) run at 0.42 V of overdrive and gm/Id 4.30 /V at tt, and at
gm/Id 3.33 /V at slow MOS, 110 C and 2.97 V. The figures below come from the loop and start-up
decks on the schematic, from `signoff sim` or from the same decks rerun in ngspice with only the
sizes changed. Overdrive here is VSG less the model's own threshold.

1. Two units of W 0.625 um, L 28 um (35 um2 a group): 0.85 V of overdrive and gm/Id 2.20 /V at
   tt. With PBC left at W/L 1/60, every unit sat 0.30 V in triode at tt and the phase margin
   fell to 50.0 deg. PBC at 1/170 left the units 0.089, 0.070 and 0.120 V above their overdrive
   at tt, slow_cold and fast_hot, and 1/200 left 0.17, 0.135 and 0.24 V. With R_z at its old
   135 um the margin at fast_hot was 47.0 deg. C_c raised to 7.4 and 8.7 pF gave only 50.7
   and 52.0 deg there, while R_z at 230 um with C_c kept at 6 pF gave 69.1, 71.9 and 63.6 deg
   at tt, slow_cold and fast_hot. The start-up bench at slow MOS, 110 C and 2.97 V settled in
   38.3 and 32.6 us. The loop bench at that crossing, however, found its operating point at vgn
   2.35 V, d2 0.63 V against a V_REF of 1.24 V and 0.175 V across R_PTAT, three times the
   running current. An enable step at full supply in the loop deck's own circuit ended in the
   same state.
2. Two units of W 0.7 um, L 26 um went to the same state at that crossing. Two of W 0.75 um,
   L 24 um reached the running state at 2.97 V, but not at 2.9 V in the loop bench or at
   2.85 V after an enable step.
3. Two units of W 0.8 um, L 22.5 um (36 um2 a group) are kept: 0.675 V of overdrive at tt,
   1.6 times the old, and gm/Id 2.77 /V at tt and 2.13 /V at slow MOS, 110 C and 2.97 V, both
   0.64 times the old. They start after an enable step at 2.85 V at that crossing.

Cause: the self-biased loop has a second stable state at high current. When vgn stands far
above its running value, N1 and N2 ask for more current than the long PMOS units can give even
with vgp pulled down to the drain of NC1 (about 0.53 V at 2.97 V). N1 and N2 then enter triode,
d2 follows the top of R_PTAT to well below V_REF, and the OTA, which sees d2 low, drives vgn
further up. The start-up source takes vgn above its running value while vcn and vcp are still
coming up, and the weaker the units, the less overshoot it takes to land there. The old units
have the state too: started with vgn at 2.35 V and d2 at 0.63 V, they stay at 0.635 V across
R_PTAT at that crossing, but no start reached it. With the 0.625 um by 28 um units, a PMOS that
held vcp near 1.4 V in power-down, a start-up kick capacitor of 1.5 pF in place of 1 pF, and a
PBC of a quarter of the gate area (W 0.5 um, L 100 um) each still ended in the high-current
state.

Fix: the units of attempt 3, with PBC at W/L 1/160 and R_z at 270 um (about 280 kOhm). C_c stays
at 6 pF, because R_z alone restored the margin. With R_z at 200 um the schematic gave 69.5,
71.3 and 65.7 deg at tt, slow_cold and fast_hot (signoff sim loop), but the drawn core, whose
row of signal units is now 245 um long, gave 58.6, 61.6 and 53.2 deg (signoff run
signoff/fe_core.toml, extracted). At fast_hot R_z of 240 um gave 59.8 deg and 270 um 64.5 deg
with the extracted core (the same deck rerun in ngspice). The loop bench prints each unit's headroom
(p1_headroom_v and the others) from a threshold replica, and it reads 0.150, 0.190 and
0.261 V at slow_cold, tt and fast_hot, and 0.213 V at slow MOS, 110 C and 2.97 V (signoff sim
loop, schematic). Still open: the high-current state itself, which nothing detects, and the
PMOS mismatch term, which is cut by about a third rather than halved.

## Start-up bench found no operating point at 3.63 V

With the longer signal units, the start-up bench at slow_cold with vdda at 3.63 V (the row
startup_time_slow_high_supply) stopped before its transient: Newton, gmin stepping, source
stepping and ngspice's own transient fallback all failed on the power-down state (signoff sim
startup, schematic). The old units had passed only through that fallback. A supply ramp of
10 us with enable low (an explicit optran) mended that crossing, but then tt at 3.63 V and
fast_hot failed in the same way, on an npn13G2 at zero current. Starting every npn13G2
thermal node at zero rise, as the loop and recovery benches do, mended every corner with R_z at
200 um, but with R_z at 270 um slow_cold at 2.97 V failed again, and the explicit supply ramp
then failed at tt with 3.63 V. In power-down the drains of the signal units and the cascode
biases float between devices that are off, so the matrix is nearly singular. The bench now
keeps the thermal guesses and gives every node 1 TOhm to ground (option rshunt), which moves the
running currents by a few pA. With both, slow_cold at 2.97 V settled in 39.6 and 39.4 us and tt
at 3.63 V in 31.2 and 26.6 us (the same deck rerun in ngspice, schematic).

## Loop recovery after a kick on vbp still misses 50 us with the drawn core

With the longer signal units, PBC at 1/160 and R_z at 270 um, the recovery bench at tt recovers
from the vgn and vbp kicks in 39.4 and 34.6 us on the schematic, but in 37.2 and 65.3 us with
the extracted core (signoff sim recovery at tt, both). The old units took 75.6 us with the
extracted core. The row of the project's own (50 us) stays missed at tt with the drawn core,
and the recovery bench has not been run at slow_cold or fast_hot with these sizes.

A rerun of the recovery deck at tt with the old units and the extracted core, with the start-up
and loop nodes saved, shows where the time goes after the vbp kick. The latch flips during the
kick and back about 1 us after it, and the loop then sits for about 45 us at 15 to 30 % of its
current: vbp stays near vdda - 0.65 V, so fe_ota's tail, mirrored from vbp, is nearly off, and
vgn climbs back only as fast as that starved tail can move C_c. MK's current stays above the
re-arm sink (x never falls below 2.8 V), so the start-up does not fire again. The vgn kick, which
leaves vbp alone, recovers in 31.3 us in the same run. A re-arm threshold nearer MK's running
current would catch this state, but the sink already reaches 22 % of MK at fast MOS with slow
passives, -20 C and 3.63 V, so that needs its own sizing across the crossings. Not mended yet.

## vcm dipped 170 mV under the second integrator's sampling charge

sc_int2's reference switches (M3 in ph1, M4 in ph2) returned the sampling capacitor's charge
to vcm, which is two unit npn13G2 at I_PTAT/4 (about 430 kOhm) on 2.4 pF. In the first 110 us
of the early deck at tt, vcm fell from 1.24 to 1.07 V once every 18 cycles, and the summing
node followed it. A follower cannot hold nanosecond steps within the active current row, and
decoupling alone would need about 41 pF. The reference switches now sit on vcm_sc, a diode
stack of their own in fe_bias with 5 pF of cap_cmim in the modulator, and vcm keeps OTA1,
OTA2's + input, the dumper and the comparator. With that first cut of the split (one bias unit
on vcm_sc, C1 2.4 pF), the early bench read a vcm dip of 2.8 mV at tt, 5.3 mV at slow_cold and
3.3 mV at fast_hot (signoff sim early, extracted fe_core).

## Integrators reached their output stages' rails at slow_cold and fast_hot

The first cut of the split (one bias unit on vcm_sc, 5 pF on vcm_sc, C1 2.4 pF) gave these
figures in signoff sim early with the extracted fe_core. Headroom is the smallest distance of
v1 or v2 from the level where its output stage leaves saturation.

| Corner | vcm_sc | v1 | v2 | Headroom v1, v2 | Untrimmed error |
|---|---|---|---|---|---|
| tt | 1.120 to 1.257 V | 0.447 to 1.658 V | 0.519 to 1.545 V | 0.331, 0.413 V | +0.22 C |
| slow_cold | 0.855 to 1.404 V | 0.033 to 2.344 V | 0.573 to 2.528 V | -0.065, 0.302 V | +0.63 C |
| fast_hot | 0.794 to 0.988 V | -0.040 to 1.401 V | -0.109 to 1.275 V | -0.727, -0.796 V | +2.08 C |

Two causes were found. The loop holds v1's mean at 2 vcm_sc - vcm, so the sampling network
draws no net charge from vcm_sc over many cycles and only the stack's own bias unit charges its
5 pF after enable. At slow_cold that unit carries about 0.1 uA, which takes about 70 us to reach
1.4 V, past the 50 us of settling, and v1 is pulled down by twice the shortfall. Apart from
that, v1 spans 1.2 V at tt and 1.44 V at fast_hot, mostly below vcm, because each bit moves v1
by I T / C1 (0.30 V for I_PTAT at fast_hot) and the second-order loop stacks several such
steps. At fast_hot vcm is only 0.96 V, so both outputs reached the low rail.

A second attempt with two bias units on vcm_sc and C1 at 3.6 pF was stopped after 150 us at
slow_cold, without figures, because the fast_hot figures above showed v2 1.07 V below vcm,
which a factor of 1.5 would have left within 0.15 V of its rail.

The third attempt gave vcm_sc two bias units (I_PTAT/2) into the same two unit npn13G2 and
doubled C1 to 4.8 pF, which halves every step of v1 and, through Cs, of v2. It held at
slow_cold and failed at fast_hot (signoff sim early, extracted fe_core):

| Corner | vcm_sc at edge 50 | vcm_sc | v1 | v2 | Headroom v1, v2 | Untrimmed error |
|---|---|---|---|---|---|---|
| slow_cold | 1.400 V | 1.391 to 1.412 V | 1.218 to 1.640 V | 1.224 to 1.443 V | 1.125, 1.133 V | -0.25 C |
| fast_hot | 1.000 V | 0.996 to 1.015 V | 0.824 to 1.279 V | -0.031 to 0.289 V | 0.672, -0.666 V | +2.00 C |

vcm_sc had settled by the start of the conversion at both corners, and v1 now spans 0.42 to
0.46 V. At twice the current density, though, vcm_sc sat 30 mV (slow_cold) and 44 mV (fast_hot)
above vcm, so the loop held v1's mean about twice that above vcm. The comparator adds v1 - vcm
and v2 - vcm in an NMOS input pair at a small tail current, which is not linear over 88 mV. The
likely result, which no separate run has shown, is that at fast_hot the comparator settled v1
below the mean that the second integrator needs, so that integrator's input stayed one-signed
and v2 lay on its rail for the whole conversion. The fourth attempt keeps the two bias units
and puts two unit npn13G2 in parallel at each level of the stack (QMS1 to QMS4), so vcm_sc runs
at the current density of vcm's own stack and sits at vcm.

The fourth attempt (two bias units into two pairs of unit npn13G2, 5 pF on vcm_sc, C1 4.8 pF)
gave (signoff sim early, extracted fe_core):

| Corner | vcm dip | vcm_sc at edge 50 | vcm_sc | v1 | v2 | Headroom v1, v2 | Untrimmed error |
|---|---|---|---|---|---|---|---|
| tt | 2.05 mV | 1.221 V | 1.184 to 1.241 V | 0.787 to 1.516 V | 0.791 to 1.428 V | 0.675, 0.684 V | +0.09 C |
| slow_cold | 1.60 mV | 1.369 V | 1.347 to 1.388 V | 1.061 to 1.647 V | 1.143 to 1.543 V | 0.968, 1.053 V | -0.38 C |
| fast_hot | 2.53 mV | 0.956 V | 0.902 to 0.975 V | 0.343 to 1.278 V | 0.092 to 1.182 V | 0.192, -0.045 V | +2.03 C |

vcm_sc now starts the conversion within 1 mV of vcm. At fast_hot v1 keeps 0.19 V of headroom,
but v2 still falls 0.86 V below vcm and leaves its output stage's saturation, so the
integrator2_headroom row stays open at fast_hot. The whole report at tt on the same circuit drew 9.58 uA of active
current (signoff sim report, extracted fe_core). Its swing there is about twice the swing at
tt, with mu at 0.57 and the largest I_PTAT steps. Whether v2 reaches that level throughout the
conversion or only once was not recorded, because the early bench saves no waveform. The next
step is a larger C1 (a factor of 1.5 leaves v2 near 0.38 V at fast_hot if every swing scales),
or C_I2 with Cs scaled together, each rerun at all three corners.

## OTA2's step residue grew from 8.4 to 14.3 mV

The ota2 bench at tt read a residue of 14.3 mV for its largest step (8.4 mV before the split),
with the phase margin unchanged at 91 deg. Its stand-in vcm_sc now takes the sampling charge,
so OTA2's + input no longer moves with the pumped reference, and the bench shows OTA2's own
settling: int2_n is still 12 mV from vcm at the end of ph2 and settles during ph1. The
charge on C_I2 is kept while int2_n is isolated in ph1, so the residue moves when v2 settles,
not where it settles. No row judges the residue. It stays open whether the comparator's
decision, which follows the falling clock edge, sees part of that settling.

## Model's front-end runs found no operating point from a power-up transient

The first model decks started every temperature from a power-up transient alone (optran with
no guesses) and stopped at 27 C, tt, with 'timestep too small' after the npn13G2 thermal
limiter received NaN. Tolerances tightened to reltol 1e-7 for the mismatch steps failed the same
way. The model now solves the corner's own temperature from the loop bench's operating-point
guesses, which Newton takes in one run of a few seconds, and keeps the header's tolerances: the
unperturbed points before and after the 135 mismatch steps agree within 2e-9 of each current.

## Newton found no operating point at 110 C with typical npn13G2

From the settled node voltages of 95 C, and even with the power-up transient as fallback, the
model's 110 C run at tt failed (thermal limiter NaN, then 'timestep too small'), as the loop
bench notes for typical and slow npn13G2. A jump from 27 C to 110 C failed too, while 18 C steps
converged. A DC sweep with the temperature as its inner variable, from the last temperature
solved, converged at every step at tt. A first version swept the temperature outside the
mismatch steps, which repeated the power-up transient at every temperature and ran for over
10 minutes before it was stopped.

At fast_hot the same chain failed from 80 C to 62 C: Newton did not converge at 80 C from the
settled values of 80 C, and the power-up transient then ran at every mismatch step. Starting
every mismatch step at the corner's own temperature, from the loop bench's guesses, and
sweeping the temperature from there to the end of the range converged everywhere at fast_hot,
but at tt the second mismatch step could not be restarted at 27 C after the first had reached
-20 C. The bench now tries the sweep from the corner's temperature for each part of the range
and falls back on the chain of temperatures where it fails. A noise run needs its own operating
point, so the hot end of the noise estimate is the highest swept temperature up to 95 C unless
the corner is hot.

## Trimmed inaccuracy of 2.57 C at tt with a = 8.5

The model bench at tt (extracted fe_core) gives 2.57 C (|mean| + 3 sigma) at 110 C and 1.68 C at
-20 C after the 27 C trim, against the 2 C row. The nominal sensor reads +0.69 C at 110 C and
+0.63 C at -20 C after the trim, a bow that a choice of A alone cannot remove, and per-device
mismatch (1.37 C) and the global saturation-current spread (1.24 C) add to it at 110 C. The
refit of the whole 3-sigma error over R_CTAT units gave, at tt with quantization left out:
68 units 1.99 C (A alone refitted), 69 units 1.90 C, 70 units 1.87 C, 71 units 1.89 C,
72 units 1.90 C. 70 units (a = 8.75) is chosen, 1.87 C through the modulator and the logic. The
count changes in fe_core and its layout, and the conversion header is regenerated from the model
after that lands; the row stays pending until then.

## Report deck lost its co-simulated logic in a command bench

Run from the agreement bench, the report deck stopped with '$root/build/logic/husotherm_cosim.vvp:
Unable to open input file'. signoff writes $ROOT out in a deck bench's included files, while in a
command bench ngspice reads the include as it stands and lowers its case. The agreement bench
now writes the project's includes of the report deck out with $ROOT replaced, and the model's
runs fail on that message.

## Model and transistors differ by -0.53 C at 27 C

The agreement bench at tt (build/model/agreement, extracted fe_core) decoded the whole report of
the transistors as 1747 codes (27.297 C, weighted sum 28972 of 65536) and the model as 1713 codes
(26.766 C, weighted sum 28919), so delta_c is -0.53 C against the 0.3 C row. The model's mu is
0.44125 with the charge bench's errors of a bit (+0.016 % and -0.011 %), and its modulator
decodes it within 1e-5. The transistors' mu is 8.1e-4 higher, a 0.33 % larger I_PTAT to I_CTAT
ratio than the loaded front end and the charge bench show. The difference comes from the
whole modulator in operation, which neither block run contains: the movement of vcm and the
summing node with the bit pattern (third design review, R22) is the likely cause, and the
split of vcm, in work elsewhere, changes it. Open: a block run that gives the model this
effect, or its removal in the circuit; the row stays pending.

## Model bench found no operating point at 110 C at slow_cold

At slow_cold the stepped temperature sweep from 95 C needed the power-up transient at every
step, and at 107.5 C that failed with 'timestep too small' on an npn13G2 of Q8 (steps of
7.5 C and of 2.5 C alike). With self-heating switched off in a copy of the deck (selft=0 on
every npn13G2, a rise under 1 mK at these currents), Newton still failed at every point of the
mismatch sweep at 110 C and the run was stopped after 10 minutes. The model bench therefore
failed at slow_cold, and its rows were not measured there. Mended, see "Model bench restarted
its sweeps where Newton cannot start".

## CTAT bench powered up into the high-current state at tt and 2.97 V

With the longer signal units, the split vcm and C1 at 4.8 pF, `signoff sim ctat --corner tt`
also runs the fast-corner row's 2.97 V case at tt, and there the bench's 150 us power-up
transient (supply ramped with enable high) ended with vbe at 0.636 V instead of about 0.59 V,
the CTAT amplifier drawing 15.7 uA, a 9.6 mV offset and 3.9 deg of phase margin. That is the
front end's second stable state at high current ("PMOS signal units at twice the overdrive
started into a high-current state"). At 3.3 V the same run read 62.1 deg, and at fast_hot the
rows' own cases read 60.6 deg at 3.63 V and 60.5 deg at 2.97 V (signoff sim ctat, extracted
fe_core). The start-up bench, which enables a powered front end, has not been seen to reach the
state, but a supply ramp with enable high reaches it, and nothing in the circuit leaves it. Not
mended yet.

## Model bench stalled on the resized, split circuit

With the longer signal units, the split vcm, C1 at 4.8 pF and R_CTAT at 70 units, the model
bench at tt (signoff sim model, extracted fe_core) found the operating point at 27 C only through
the power-up transient (about 3 minutes), and its DC sweep of the mismatch steps then fell back
on the power-up transient at every step. It was stopped after 9 minutes in one try and 8 in
another, without figures. On the circuit before those changes the same sweep converged by
continuation and the bench finished at tt in about 15 minutes. The conversion header was
therefore fitted from that earlier model run at tt (R_CTAT scaled to 70 units in the model,
A = 649.363 C, B = 264.182 C, trimmed error 1.87 C there) with `make model-conversion`, and it
must be fitted again once the model bench runs on the present circuit. The model bench was
mended later (see "Model bench restarted its sweeps where Newton cannot start"), and at tt it
now finishes in about 5 minutes. The agreement bench has not been run since.


## Model bench found no operating points at fast_hot in reasonable time

At fast_hot the sweep from 110 C to -20 C converged through all 135 mismatch steps once, and
failed at the 107th step near 101 C in a second run of the same deck with a step shorter by a
part in 1e9. The fallback chain of temperatures then needed the power-up transient at every
mismatch step from 101 C to 93 C, about a minute each, and was stopped. Sweeping the mismatch
steps inside 5 C temperature steps failed at 105 C. Each failure names an npn13G2 of Q8.
The model bench was therefore not measured at fast_hot. Mended, see "Model bench restarted its
sweeps where Newton cannot start".

## Model bench restarted its sweeps where Newton cannot start

At slow_cold the chain of temperatures failed at 101.3 C, where the deck's first point at
92.7 C already needed the power-up transient and the npn13G2 thermal limiter received NaN. No
operating point was missing. A DC temperature sweep of the unperturbed front end from the
settled values of 84 C converged at every point to 110 C in steps of 0.5, 2.2, 4.3 and 8.7 C,
on a smooth line from 554 nA of I_PTAT at 84 C to 594 nA at 110 C, with d2 1.3 mV below V_REF
(the chain's deck rerun in ngspice at slow_cold, extracted fe_core).

The cause is in ngspice. The first point of every analysis, and the first point after every wrap
of a nested DC sweep, is solved from junction guesses with the deck's .nodeset, not from the
last solution. With slow npn13G2 that Newton fails from about 90 C up even when the .nodeset
holds the exact solution: an op at 110 C from the settled values of 110 C failed, while the
decks that started at 84 C converged. Every step deck of the chain started at a hot temperature,
and the whole-range sweep, which wraps at the corner's own temperature, crossed 9 C per step,
so each point that Newton missed went to gmin stepping, source stepping and the power-up
transient. Source stepping is unsafe here. From the exact solution at 110 C it ended at 2.24 uA
with d2 at 0.74 V against a V_REF of 1.24 V, the front end's high-current state, and a nested
sweep with the temperature outside the mismatch steps landed in the same state at its first
wrap (84 to 92.7 C). The stall at tt ("Model bench stalled on the resized, split circuit") has
the same cause: Newton from the guesses fails at 27 C there, and the first deck of the chain,
rerun in ngspice with ngspice's default fallbacks, ended its first mismatch step at 1.95 uA.

Fix: the bench solves the unperturbed front end once at the corner's own temperature (start
run) and refuses it off the running state. Every segment run starts from that solution, wraps
only at the corner's temperature, and moves in temperature steps of at most 3 C with Newton
alone (`optran 1 0 0 0 10u 0`, no gmin or source stepping and no transient), so a missed point
stops the run rather than changing the state. A failed segment is repeated with steps half as
long, twice at most. Every kept point must hold I_PTAT above 0.2 uA and d2 within 10 mV of
V_REF. The noise runs take Newton alone from the swept node voltages and are checked the same
way. At slow_cold Newton failed at 92.7 C there, so the hot end of the noise estimate is 84 C.
At fast_hot and at tt Newton from the loop bench's guesses fails at the corner's own
temperature, and the start run takes the power-up transient once. At slow_cold and 84 C the
new sweep agreed with an op at 84 C followed by the mismatch steps there within 1.2e-7 of each
current, and every step's effect within 2e-5 of the largest. The bench now finishes at
slow_cold and fast_hot (figures in the sensor model document, section "Corners").

## Trimmed inaccuracy at the slow and fast corners counted the global spread twice

With the sweeps mended, the model bench gave 2.59 C at slow_cold and 2.23 C at fast_hot against
the specification's 2 C (signoff sim model at each corner, extracted fe_core, conversion of the
earlier circuit). The Monte Carlo drew the global npn13G2 saturation-current spread (8.7 %) at
every corner, but those corners load hbt_wcs and hbt_bcs, whose vbic_is of 0.74 and 1.26 is
already the 3-sigma end of that spread, so the draws reached a saturation current beyond the
kit's own corner. Fix: the global spread is drawn only where the corner loads the typical HBT
library, and the bench prints the figure with it drawn once more beside the row's figure. With
the conversion fitted before the start-up's cascode preset (A = 649.56 C) the bench gives 1.72 C at fast_hot (2.26 C with the spread
drawn again, build/runs/model_fast_hot) and 2.03 C at slow_cold (2.57 C, build/runs/model_slow_cold).

With the conversion refitted after the start-up's cascode preset (A = 649.78 C), the CI run of
93ce955 gives 1.679, 2.005 and 1.741 C at tt, slow_cold and fast_hot.

slow_cold still misses, by 0.005 C. Its bow after the 27 C trim is +1.19 C at -20 C and -0.92 C at
110 C. Most of it is the corner's low saturation current: VBE is higher by about
(kT/q) ln(1/0.74), an error with the shape of a PTAT voltage, which a one-point offset trim
removes at 27 C only, and which leaves about 1.2 C at 110 C at the 3-sigma end (the budget's
global line at tt). The per-device mismatch adds 0.71 C and 1.10 C (3 sigma). Open: a figure
clearly under 2 C needs the mismatch at 110 C to fall by a few percent, for example twice the npn13G2 units
of Q_C or twice the area of N1 and N2 (0.49 and 0.47 C of the 1.14 C at 110 C in the budget at
tt), which changes the drawn core.

## Model and transistors still differ by -0.34 C with vcm split

On the present circuit the report bench at tt (signoff sim report, extracted fe_core, conversion
of the earlier circuit) decoded 1748 codes with a bitstream mean of 0.44891, and the model of
`make budget` decodes 1726 codes through the same conversion (nominal mu 0.44837), so delta_c is
-0.34 C against the 0.3 C row, from two separate runs decoded together. The split of vcm and
C1 at 4.8 pF cut the difference of mu from 8.1e-4 to 5.4e-4.

The bit edges were looked at next. In the comparator bench at tt (a copy of its deck with the
edges written out) bs rises 3.20 ns and falls 3.95 ns after the latch clock, and with ideal
currents the steering delivers 0.7 fC more of I_CTAT's sign into the summing node at each pair
of edges than bits of exactly one period would, as if each run of bit 1 were 0.64 ns longer.
With 0.35 runs of bit 1 a cycle (the model's modulator at mu 0.448) that lowers the transistors'
mu by about 2.2e-4 against the model, the opposite sign of the difference, so the cause lies
elsewhere and is larger than 5.4e-4. The agreement bench itself, in the CI run of 93ce955 with
the start-up's cascode preset, gives -0.36 C (model 1729 codes, transistors 1752). The cause
was found later (see "Model and transistors differed by the charge of each pair of bit
transitions").

## Cold start at slow MOS with fast passives ended in the high-current state

At ss MOS with bcs passives and npn13G2, -20 C and 2.97 V (make crossings, extracted fe_core),
the startup bench read 155.9 us for the cold start and 28.8 us for the repeated request. The
cold start had not settled late. It ended in the front end's high-current state ("PMOS signal
units at twice the overdrive started into a high-current state"), with 0.241 V across R_PTAT
against 0.046 V, 2.50 uA into the iptat load, vgn at 2.62 V, vbp at 0.80 V, vcn at 2.78 V, vcp
at 0.015 V and 2 nA of I_CTAT, and the last crossing of its 0.1 % band fell at the end of the
run (signoff sim startup at that crossing, rerun by hand with the start-up and bias nodes saved).

The waveforms show the order of events. The start-up source took vgn to 1.69 V by 6 us, above
the 1.50 V where it settles, and the latch flipped between 6 and 7 us. vcp, which only a bias
unit on vbp pulls down from its power-down level of 2.33 V, still stood at 1.93 V at 7 us, so
the PMOS cascodes were nearly off and vgp had fallen only to 1.64 V. Released from V_REF, d2
dropped to 0.73 V against 1.39 V, and fe_ota, whose tail had just come up with vbp, drove vgn
to 2.25 V by 8 us. The longer signal units and the two bias units of vcm_sc on vbp made the
PMOS side later than on the earlier circuit, where this crossing started in 31.2 us.

Three attempts were run on copies of the crossing's deck before the fix.

1. A slower start-up source (MS2 at 30 um in place of 15 um) alone reached the same state.
2. Switches that held vcn at vdda and vcp at vss while the latch was armed started in 25.5 and
   26.4 us at 2.97 V, but took 43.7 and 59.8 us at 3.63 V at the same crossing (signoff sim).
   With vcn preset, the core ran at three times its current before the flip, fe_ota then
   pulled vgn down to 1.3 V, and the loop sat nearly starved while vcp climbed back from 0.2 V
   through PBC. Each re-arm reset vcp, at 16, 25 and 35 us.
3. vcp pulled down by a mirror of five times the re-arm stack, with vcn still preset, barely
   moved vcp before the flip (2.32 V at 4 us), and the start at 3.63 V took 73.1 us (the
   crossing's deck rerun by hand).

Fix (fe_startup): two series NMOS switches, MPV1 on xb and MPV2 on en, hold vcp at vss from
enable until the latch flips, so the PMOS cascodes conduct as soon as N1 pulls vgp down. They
are off in power-down and in running, and draw no standing current. vcn is left to fe_bias.

With the fix, the startup bench (signoff sim, extracted fe_core, other cells schematic) gives
these settling times for the cold start and the repeated request.

| Corner | Supply | Cold start | Repeated request |
|---|---|---|---|
| slow_mos_fast_passives | 2.97 V | 28.3 us | 28.7 us |
| slow_mos_fast_passives | 3.63 V | 24.7 us | 25.5 us |
| tt | 3.3 V | 31.3 us | 31.5 us |
| tt | 3.63 V | 29.8 us | 29.8 us |
| slow_cold | 2.97 V | 38.6 us | 38.9 us |
| slow_cold | 3.63 V | 35.3 us | 36.4 us |
| fast_hot | 3.63 V | 24.7 us | 23.2 us |
| fast_hot_low | 2.97 V | 28.5 us | 23.9 us |
| slow_cold_high | 3.63 V | 35.3 us | 36.4 us |
| fast_mos_slow_passives | 3.63 V | 35.8 us | 31.9 us |
| fast_mos_slow_passives_cold | 3.63 V | 34.8 us | 36.1 us |

The ctat bench's power-up at tt and 2.97 V, which had ended in the high-current state ("CTAT
bench powered up into the high-current state at tt and 2.97 V"), now ends in the running state
with 62.2 deg of phase margin and 0.258 uA in the amplifier (signoff sim ctat at tt). The high
state itself still exists, and nothing in the circuit detects or leaves it. The CTAT source
reads 62.1, 62.6 and 60.6 deg at tt, slow_cold and fast_hot, and 60.5 deg at fast_hot with
2.97 V (signoff sim ctat). The mirror loop reads 71.1, 74.3 and 64.8 deg at tt, slow_cold and
fast_hot, and 64.4 deg at fast_hot with 2.97 V (signoff sim loop), the same as before the fix
where a figure exists. At tt with 2.97 V, a case that no row judges, it reads 57.9 deg against
67.4 deg for the same deck without the two switches, with the same operating point printed.
Both runs report a NaN from the npn13G2 temperature limiting function, which the 3.3 V run does
not, so that pair of figures is not trusted yet. The recovery bench at tt reads 35.6 us after
the vgn kick and 64.8 us after the vbp kick (signoff sim recovery), as before the fix.

## Loop recovery after a vbp kick still misses 50 us with the cascode preset

With the PMOS cascode preset of "Cold start at slow MOS with fast passives ended in the
high-current state", the recovery bench (signoff sim, extracted fe_core) reads the following.

| Corner | After the vgn kick | After the vbp kick |
|---|---|---|
| tt | 35.6 us | 64.8 us |
| slow_cold | 38.8 us | 133.8 us |
| fast_hot | 28.6 us | 57.5 us |
| slow_mos_fast_passives | 33.3 us | 85.8 us |

The last row is a crossing (signoff sim with crossings/husotherm_crossings.toml), where the
bench had found no operating point before the preset and now finds one through ngspice's
transient fallback. The same deck with only the vbp-kicked front end, rerun by hand with and
without the two switches of the preset, gives 64.8 against 76.2 us at tt, 133.8 against 119.7 us
at slow_cold, and 51.7 us without them at fast_hot. The preset therefore shortens the vbp-kick
recovery at tt and lengthens it at slow_cold, and the row misses 50 us either way.

The vbp kick at tt was rerun by hand with one front end and the start-up and bias nodes saved,
and it recovered in the same 64.8 us. The kick takes vbp to vdda, MK stops and the latch re-arms
at 70.5 us. The start-up source lifts vgn to 1.70 V and the preset takes vcp to vss. About 0.2
us after the kick ends, vbp is back at 2.3 V and the latch flips again. The PMOS side is then
fully on (vgp at 0.73 V at 71.5 us, vcp near 0.1 V), so d2 rises to 1.82 V against a V_REF of
1.31 V, and fe_ota pulls vgn down to 1.11 V, below its settled 1.327 V. From 72.5 to about 100
us the loop sits at 8 to 30 % of its PTAT voltage with d2 within about 30 mV of the filtered
V_REF, and it climbs back to its band only after that. vcp needs about 8 us to climb back
through PBC, and V_REF itself sinks from 1.27 to 1.11 V with the starved bias. Two re-arms, at
83.7 and 94.5 us, each lift vgn only briefly, because MK returns above the sink within a
microsecond. A recovery within 50 us needs a flip after a re-arm that does not overshoot d2, or
a detector that holds the start-up until the replica current is near its running value. Not
mended yet.

## Model and transistors differed by the charge of each pair of bit transitions

A copy of the early deck at tt was run for 200 us with meters on the front end's two current
outputs and between dac_steer and the summing node (extracted fe_core, run by hand). Over edges
60 to 200 the front end delivered 512.36 and 630.40 nA, a mu of 0.448353 against 0.448346 from
the charge bench's operating point, so the currents do not move in operation. The charge
steered into the summing node was 0.64 nA above what bits of exactly one period carry. Sorted by
the bits on either side of each bit edge, windows with no edge carried under 0.1 fC of excess,
each 0-to-1 edge about 2.4 fC more on the side of bit 0, and each 1-to-0 edge about -0.1 fC.
A pair of transitions therefore adds 2.3 fC, 0.20 % of (I_PTAT + I_CTAT) T. The loop returns it
with more of bit 1, and at 0.27 rising edges a cycle that is the 5.4e-4 of mu between the
transistors and the model.

The charge bench cannot see it, because it drives dac_steer with ideal complementary bits
through 2 kOhm. Two block transients at tt showed where it comes from. With the comparator and
clock generator driving dac_steer and a pattern forced on both of the comparator's inputs, a
pair added 0.07 %. With v1 on the comparator's own input, as in the modulator, it added 0.13
to 0.21 %, but v1 then outweighed the forced input and the pattern could not be held. Part of
the charge follows the SR latch's bit edges and part the comparator's coupling to v1 at the
decision. The two were not separated further.

Fix: the model now takes the charge of a pair from a block transient of the whole modulator
(benches/transition.sp: the front end and the modulator written out with a meter on the summing
node, the clock and the bit through the sensor's level shifters, 100 free-running cycles at the
corner's own temperature, model/transitions.py sorting the windows). Each rising bit edge adds
that charge on the side of bit 0, so the model's mu becomes mu + q_pair D(mu), where D is the
modulator's rising edges per cycle, averaged over +-0.002 of mu (model/modulator.py). At tt the
block transient gives 0.206 % (run by hand), and the whole-circuit copy 0.200 %. A first cut of
the deck clocked the comparator from an ideal source and left the bit level shifter out. It
stopped twice with 'timestep too small' at an npn13G2 of the vcm_sc stack (at 88.5 and 101.5
us), after the temperature limiting function received a NaN, and it gave 0.196 % where it ran
through. With the level shifters in place the same deck ran through.

The model's ideal modulator gives D = 0.34 at mu 0.448, where the transistors' bits had 0.27, so
the model moves mu by 6.7e-4 where 5.4e-4 was measured. The model results of the CI run of
93ce955 at tt, with a pair charge of 0.197 % put in by hand, decode 1757 codes against the
1752 of that run's report, +0.08 C. The conversion was then refitted from the model with the
transition charge (`make budget`, `make model-conversion`).

## A request raised during the vdda ramp did not reach the running state

With vddd up and start raised while vdda was still rising, enable stayed high through the ramp
and the front end did not reach its running point for that request. At most corners it settled
in its high-current state, and at slow_cold it stayed starved near its zero-current state. The
request's result was wrong, and the next request, raised with vdda settled, started normally.
With vddd off and vdda up, the enable shifter had no defined input, and the analog part started
and drew far more than its power-down current. These runs were made outside the project's
benches and were not kept, so no figure of them is given here.

Cause: the start-up branch was tested only for an enable edge on a settled vdda. The startup
and recovery benches raise enable with vdda settled and vddd up, and the ctat bench holds vdda
at its final value. The order of events during the ramp was not traced.

Fix: none in the circuit yet. The datasheet (section Supplies) now requires vddd to come up no
later than vdda and start to be raised only after vdda has settled, and high_current_state
stays in signoff/pending.
