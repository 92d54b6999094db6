Design review
=============

The plan was read against the specification before any circuit was drawn, by reviewers who
had only the requirements and the plan. Each finding gives a failing case that was worked by
hand. The table keeps what was found, how the design answers it, and which bench or run
covers it. A second reading of the plan added R10. R11 to R17 come from a review of the first
circuit, read as netlists and benches with one block transient of the first integrator, and
of the CTAT source that it led to. R18 to R22 come from a review of the circuit with every
transistor row met at three corners and the drawn core, read as netlists and benches with the
mismatch samples of a CI run and three short runs. R23 to R26 come from a review of the changes
that it led to.

Four planted faults, each a patch that signoff's faults check applies to a copy of the
project, show that a designer's slip in a covered block fails its row. The last column names
the fault where one covers the finding.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - With d2 cascoded on both sides (about 1 GOhm) and vgn at the 5T OTA output loaded by
       N1 and N2 (about 5 pF), both loop poles lie below 10 kHz and the vgp pole adds a
       right-half-plane zero, so the mirror loop oscillates.
     - serious
     - Miller C_c (cap_cmim) from vgn to d2 in series with a nulling rppd R_z, OTA tail near
       1 uA, and vgp loaded by the four signal units alone, with every bias leg on the
       separate replica mirror.
     - Bench loop at every corner (mirror_loop_phase_margin), bench startup. Planted fault
       rz_left_out (C_c tied straight to vgn), caught by mirror_loop_phase_margin.
   * - R2
     - If d2 wakes near vdda, the OTA pulls vgn down against the start-up branch, and slewing
       2 pF by 2.4 V with 0.09 uA takes 53 us, over the start-up limit.
     - serious
     - d2 is clamped to vss with vgn while enable is low, and the start-up branch sources
       about 1 uA into vgn until the replica current passes a third of its value.
     - Bench startup, run once with d2 preset low and once preset high, at every corner
       (startup_time).
   * - R3
     - A clock stopped after the level shifter leaves the shifter switching about 17 fF of
       vdda nodes at 1 MHz in power-down, about 160 nA at fast_hot.
     - serious
     - The logic gates clk_a with enable through a latch-based gate, so the shifter's input
       is static while the sensor is off.
     - Bench powerdown at fast_hot with the bench clock running (powerdown_current).
   * - R4
     - With a = 11 the bitstream mean is concave in temperature, and after a 27 C trim both
       ends read about -1.5 C, which with the other terms exceeds the trimmed limit.
     - serious
     - a is 8.75 (R_CTAT is 70 unit resistors against 8 for R_PTAT), and A, B and a are
       fitted in the model to minimise the error left after a 27 C trim.
     - Benches early and report; the model bench at every corner (trimmed_inaccuracy) and at
       tt (untrimmed_typical, a row of the project's own that holds the logic's conversion to
       the model's fit).
   * - R5
     - With single npn13G2 devices (10 % saturation-current mismatch per instance) the 3 sigma
       error after trim reaches about 2.4 C at 110 C.
     - serious
     - Q1, Q8 and Q_C are 4, 32 and 8 repeated unit devices, N1 and N2 near 1500 um2 each.
       The global saturation-current spread is PTAT, so the 1 C stretch row is out of reach
       by analysis and stays printed.
     - Bench mismatch; the model bench's Monte Carlo at every corner (trimmed_inaccuracy,
       stretch row trimmed_inaccuracy_stretch).
   * - R6
     - A 110 C die with +20 C of trim wraps to -126 C, an all-ones bitstream sums to 0 in
       16 bits, and a stuck bitstream decodes to a plausible -27.8 C.
     - serious
     - mu is 17 bits, the conversion runs in at least 18 bits and saturates to 14, and an
       invalid flag forces full scale when mu leaves 0.25 to 0.65 or the bitstream is
       constant.
     - Logic bench cases at both trim extremes with hot and cold bitstreams, all ones and
       all zeros.
   * - R7
     - Computing T in the cycle after the last bit makes a report 563 cycles long, and a
       511-tap window left one bit unweighted.
     - moderate
     - The report is registered at edge 562 from the sum that includes that edge's bit, and
       w(n) = min(n, 512 - n) gives the first conversion bit weight 0.
     - Logic bench cases that count edges from start to ready and to the fall of enable, and
       flip the first conversion bit; bench report. Planted fault early_result_late (the
       early result registered at edge 307), caught by logic_mismatches.
   * - R8
     - V_REF and vcm built as VBE plus a resistor drop need about 700 rppd instances, a report
       near 38 minutes of CPU, and a 27 us vcm time constant that biases the early result.
     - moderate
     - V_REF and vcm are two stacked unit npn13G2 at I_PTAT/4, with no resistor.
     - Benches early and report print their CPU time and timepoints.
   * - R9
     - A diode-fed dump node sits 16 to 20 mV below vbe, so R_CTAT's body is recharged at
       every 0-to-1 transition, about -0.6 C of error outside the model.
     - moderate
     - An active unity-gain dumper holds the dump node at vbe. The charge that a pair of
       transitions still adds at the summing node (0.20 % of (I_PTAT + I_CTAT) T at tt) is in
       the model, from a block transient of the running modulator.
     - Bench dumper at every corner (dumper_phase_margin); benches early and report; the model
       bench's transition run (benches/transition.sp) at every corner; bench agreement.
   * - R10
     - V_REF carries the replica current of N3, whose gate is vgn, so V_REF follows vgn into
       the OTA's + input. This positive path nearly cancels the Miller feedback, and the
       phase margin falls near 25 deg.
     - serious
     - The case holds. Without a filter the loop bench gives 32 to 43 deg. V_REF now reaches
       the OTA through 3.2 MOhm of rppd and 0.49 pF of cap_cmim, a pole near 100 kHz, and the
       bench gives 68 to 70 deg at every corner, with start-up still inside 45 us.
     - Bench loop, whose break at vgn opens the V_REF path too, at every corner.
   * - R11
     - I_CTAT was drawn from the first integrator's summing node. OTA1's Miller capacitor is
       charged while v1 ramps, so the virtual ground sagged about 12 mV in every bit-1 ramp and
       I_CTAT reached the integrator 2.3 % low, +3.4 C untrimmed at tt and +5.7 C at fast_hot.
     - serious
     - The new cell ctat_source forces VBE of Q_C across R_CTAT with its own two-stage
       amplifier and an NMOS follower. Both currents reach the summing node as cascoded drains,
       steered between sum and dump, and OTA1 and the dumper hold both nodes at vcm.
     - Bench ctat at every corner (ctat_source_phase_margin); bench charge, the charge each
       bit delivers against I x T; bench early at every corner (untrimmed_error).
   * - R12
     - OTA2 reused OTA1's cell with an output pull-up that only OTA1 needs (0.75 uA), and
       1.37 uA of the 10.04 uA active current was switching current.
     - serious
     - OTA2 has its own cell ota_sc at 0.75 uA. The level shifters' output inverters, the
       clock generator and the comparator tail were made smaller.
     - Bench report (active_current); bench switching (switching_current, tt); bench ota2
       prints the residue of the largest v1 - vcm step at every corner.
   * - R13
     - With the clock gated low, the StrongARM sat in evaluation with its inputs below
       threshold, and after the vdda ramp its outputs rested at a middle level that drew
       29.6 uA at fast_hot.
     - serious
     - The comparator is held in reset while enable is low, en_b forces the SR latch and bs,
       and the clock generator arms the comparator only after the first high clock, so the
       first evaluation follows a full precharge.
     - Bench powerdown with vdda ramped and the clock running (powerdown_current at fast_hot,
       powerdown_current_every_corner); bench comparator (comparator_reset).
   * - R14
     - The startup bench preset d2 at vdda, but the power-down clamp discharges it in about
       0.2 us, before enable, so both start-up runs were the same case.
     - moderate
     - The second case is now a repeated request: the front end runs from 1 us, is disabled
       at 56 us and enabled again at 57 us, so vcm, the thermal nodes and every unclamped node
       start where the last report left them. That case took 52 us at slow_cold, because the
       one-shot released vgn while the filtered V_REF still lagged d2. The filter is now
       bypassed while the start-up runs.
     - Bench startup, both cases at every corner (startup_time).
   * - R15
     - After the one-shot start-up has switched off, a kick can leave the self-biased loop in
       a starved state. A 1 us pull of vgn to vss left the first circuit at zero current.
     - moderate
     - The start-up re-arms. A weak sink mirrored from a diode stack, which flows only while
       the sensor is enabled, pulls the latch node x low whenever the replica current in MK
       falls below 5 to 9 % of its running value, and the start-up sequence runs again.
       A 1 pF capacitor from the latch's xb to vgn takes the start-up source's overshoot off
       vgn when the latch flips, and the latch's threshold sits near the source's turn-on, so
       that a re-arm flips it fully and presets d2.
     - Bench recovery, a 1 us kick on vgn and on vbp through 10 kOhm at every corner
       (loop_recovery, a row of the project's own).
   * - R16
     - The CTAT amplifier's offset adds to VBE across R_CTAT. An input stage like OTA1's
       (sigma 3.8 mV) would leave 0.9 C (3 sigma) at 110 C after the 27 C trim.
     - serious
     - The amplifier's input pair and load are sized for sigma(V_os) near 0.8 mV, with the
       sigma written beside each device, and its systematic offset stays below 0.3 mV.
     - Bench mismatch, 20 fixed seeds at tt (mismatch_trimmed_hot, mismatch_trimmed_cold)
       and at slow_cold and fast_hot (mismatch_trimmed_hot_corners,
       mismatch_trimmed_cold_corners, rows of the project's own, each missed at one corner
       and listed in signoff/pending); the model bench (trimmed_inaccuracy, and the CTAT
       amplifier's lines of doc/error_budget.md). Planted fault ctat_sense_width (the
       sense-side input device at half the width of its partner, a systematic offset),
       caught by untrimmed_typical in the model.
   * - R17
     - A single-stage amplifier cannot reach the follower's gate, near 1.50 V at slow_cold,
       from a PMOS tail whose inputs sit at vbe, so I_CTAT would come out 20 % low.
     - moderate
     - ctat_source is a two-stage Miller amplifier with R_z near 1/gm2, and the follower's
       gate is clamped to vss while disabled.
     - Bench ctat with the follower's drain on sum and on dump, at every corner
       (ctat_source_phase_margin).
   * - R18
     - The 20 mismatch samples at tt read +0.47 C mean and 0.46 C sigma at 110 C after the
       27 C trim. The PMOS signal units' threshold mismatch reaches I_PTAT as gm/Id times dVT,
       and gm/Id falls from about 4.1 /V at 27 C to 3.0 /V at 110 C, so that part survives the
       trim. With the global saturation-current spread the trimmed row reaches about 2.2 C.
     - serious
     - The model builds the budget source by source. The signal units are W 0.8 um, L 22.5 um
       (two per group), at 1.6 times the old overdrive, which cuts gm/Id to 0.64 times. Twice
       the overdrive was tried and started into a high-current state (doc/failures.md). a is
       refitted in the model to 8.75 (R_CTAT 70 units), and A and B come from the model. The
       trimmed row reads 1.68, 2.005 and 1.74 C at tt, slow_cold and fast_hot (CI run of
       93ce955), and stays pending at slow_cold.
     - Bench model at every corner (trimmed_inaccuracy, its budget in doc/error_budget.md);
       bench mismatch at every corner (mismatch_trimmed_hot, mismatch_trimmed_cold and the
       corner rows of the project's own).
   * - R19
     - The loop-recovery row had been moved from the planned 50 us to 100 us, which eases a
       gate, and no bench ran the recovery at slow MOS with fast passives, where the re-arm
       sink is about 3 % of MK.
     - moderate
     - The row holds 50 us again and stands on the pending list with its best figure.
       make crossings runs the recovery bench at every crossing (64.9 to 105.3 us where it
       gives a figure, doc/crossings.md).
     - Bench recovery at every corner (loop_recovery); make crossings.
   * - R20
     - The drawn core's schematic still carried estimated wire loads, which only the LVS step
       stripped.
     - minor
     - fe_core's schematic has no wire loads, and its netlist is the LVS schematic as it
       stands.
     - lvs in the drawn core's configuration. Planted fault rptat_segment_bypassed (one
       R_PTAT bar with rtop at both ends), caught by lvs.
   * - R21
     - The text beside the re-arm sink gave 5 to 9 % of MK, but at fast MOS with slow
       passives, -20 C and 3.63 V it reaches 22 % of MK.
     - minor
     - The text gives 3 to 22 %, and that crossing (fast_mos_slow_passives_cold) is a corner
       of make crossings.
     - make crossings (startup, recovery).
   * - R22
     - In the early deck at tt, sc_int2's sampling capacitor drew about 0.15 pC a cycle from
       vcm (two diodes at I_PTAT/4 on 2.4 pF) whenever v1 fell 0.66 V below it. vcm dipped
       from 1.24 to 1.07 V once every 18 cycles, the summing node followed, and v1 and v2 swung
       0.46 to 1.65 V and 0.40 to 1.50 V, which at fast_hot (vcm near 0.96 V) would reach the
       output stages' saturation.
     - moderate
     - vcm is split (R25), and C1 is 4.8 pF, so every step of v1 and v2 is half as large.
     - Bench early at every corner (vcm_dip, integrator1_headroom, integrator2_headroom, rows
       of the project's own; untrimmed_error).
   * - R23
     - At twice the overdrive with today's vcp, the signal units would sit 0.34 to 0.58 V in
       triode, each leg's current would follow its own VSD, and r_ds would fall to about
       1.8 MOhm.
     - serious
     - PBC is W/L 1/160, so vcp falls with the overdrive. The loop bench prints the worst
       signal unit's VSD minus its overdrive, from node voltages and a threshold that two
       replica units in the bench measure, so it reads the extracted core too.
     - Bench loop at every corner (the headroom print) and at slow MOS, 110 C, 2.97 V;
       bench startup at every corner.
   * - R24
     - Halving P1's gm halves the vgp pole, and the mirror loop's margin would fall to about
       37 to 42 deg, with a slower start-up.
     - serious
     - R_z is 270 um of rppd (about 280 kOhm), C_c stays 6 pF, and loop and startup were
       closed at every corner on the schematic before the layout changed.
     - Bench loop (mirror_loop_phase_margin, and mirror_loop_phase_margin_drawn in the drawn
       core's configuration) and bench startup (startup_time), every corner. Planted fault
       rz_left_out, caught by mirror_loop_phase_margin.
   * - R25
     - A follower on vcm large enough for the pumped charge takes about 1.5 uA and breaks the
       active current row, and a 10 mV dip from decoupling alone needs about 41 pF, which the
       diode stack cannot charge within the settling window.
     - serious
     - sc_int2's reference switches sit on vcm_sc, a stack of their own in fe_bias (two bias
       units into two pairs of unit npn13G2, the current density of vcm's stack) with 5 pF in
       the modulator. vcm keeps OTA1, OTA2's + input, the dumper and the comparator.
     - Bench early at every corner (vcm_dip and both headroom rows); bench report
       (active_current).
   * - R26
     - The measured 1.39 C of mismatch at 110 C did not add up from the plan's lines: 0.17 %
       of the I_PTAT ratio (0.83 C) was unexplained, and Q_C was under-booked.
     - serious
     - The model steps every matched group of the signal path one sigma at a time. Its
       mismatch-only figure at tt lies within the 95 % confidence of the 20 samples (1.12 C
       against 1.33 C at 110 C and 0.71 C against 0.70 C at -20 C in the CI run of 93ce955),
       and the unexplained part is the npn13G2 units of Q1, Q8 and Q_C, which the earlier
       split did not count (doc/model.md).
     - Bench model (mismatch_hot_3sigma_c, mismatch_cold_3sigma_c and the budget table),
       compared with bench mismatch.
   * - R27
     - start raised during the vdda ramp leaves the front end starved or in its high-current
       state for that request.
     - serious
     - The datasheet gives the power-up sequence. The circuit is unchanged.
     - No bench. high_current_state stays in signoff/pending.
