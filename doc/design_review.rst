Design review
=============

The architecture plan was reviewed before design work began, by reviewers who
had only the specification and the plan. They worked concrete cases by hand and
from the kit's model parameters, and the plan was corrected for each finding
below. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 32 23

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - At +/-0.4 V each output stands 0.2 V from the common mode. Plain cascodes of about 0.5 Mohm per side then draw 0.8 uA of differential current that chopping cannot cancel (13 ps at 700 uA at tt, about 20 ps at ss and 1.62 V).
     - serious
     - The PMOS and NMOS cascodes of the output stage (cells/out.spice) are regulated. The 2 ps budget line needs 3 Mohm per side at 700 uA and 30 Mohm at 70 uA at the ends of the swing.
     - Pump bench (rout_p_mohm and rout_n_mohm, each side with vctrlp and with vctrln at the top of the +/-0.4 V swing) and the spo row at -0.4 and +0.4 V at all corners
   * - R2
     - A floating source that holds the differential voltage with the common mode free carries only (Ip - In)/2. Converting its charge with Icp halves the offset (28 ps reads as 14 ps), and a DC pump reading with up held on shows -50 %.
     - serious
     - The spo bench converts charge to time with the charge moved by a 20 ps step of div (spo.charge_per_ps_fc), not with the pump current. The pump bench takes Icp as twice the change of the floating source current.
     - tests/test_spo.py, in which a 20 ps delay of div reads +20 ps within 2 ps, a delay of ref reads -20 ps, and a known one-sided charge reads back with the right sign and scale
   * - R3
     - Each pump pulse is half common mode. With up held on, the common-mode loop must take Icp/2 (3.5 of the 8 sink units) off both sinks. A controlled share of 1 or 2 units saturates, the common mode leaves the NMOS headroom, and icp_accuracy and cm_error fail at all settings.
     - serious
     - The common-mode loop drives the whole gate of each sink unit (net vsink).
     - Pump bench with up and with down held on at each setting (rows icp_accuracy and cm_error)
   * - R4
     - A common-mode amplifier with flat gain leaves a DC error of the correction current times about 310 ohm. This is 14 mV at zero phase error and 109 mV with a pump held on.
     - serious
     - The amplifier integrates (PI response, zero near 0.2 MHz).
     - cm_error with idle, up and down, and the cmloop row
   * - R5
     - The sink transconductance changes 3 to 10 times with setting and temperature. A loop set for 1 MHz at 70 uA crosses at 11 to 30 MHz at 700 uA with 32 to 52 degrees of margin, outside the 1 to 8 MHz band.
     - serious
     - First built as an amplifier bias inverse to the setting, which starved the amplifier (C1). Replaced by a fixed-bias amplifier whose trim of the sink gate has a gain independent of the setting, so the crossover stays at 1.65 to 3.4 MHz without switching. The band is 0.3 to 8 MHz, with non-dominant poles at least five times above the highest crossover.
     - cmloop bench (crossover_mhz beside pm_deg) at 70 and 700 uA and at -40, 27 and 125 C at all corners
   * - R6
     - Switches that park the outputs on vtank draw 400 pC from the tank centre tap and cannot finish in 32 cycles (R·C1 is 90 ns). Their off leakage at ff and 125 C (10 to 20 nA each with 0.2 V across) adds 3 to 6 ps of offset at 70 uA.
     - serious
     - No switch connects an output to vtank. The outputs start from zero and are charged by the common-mode loop while the PFD is held.
     - Startup bench (vtank_peak_na, the peak current in the vtank pin) and the spo row at ff_hot
   * - R7
     - The PMOS stack was budgeted at 27 C. At 1.62 V and 125 C the mobility falls to 0.70 to 0.84 of its room-temperature value and a 0.15 V overdrive grows to 0.17 to 0.18 V, which leaves no margin with vctrlp at 1.2 V.
     - serious
     - The headroom budget is set at 1.62 V for both -40 and 125 C. It gives an overdrive near 0.10 V at 27 C, chopper drops of 30 mV or less and 70 mV above saturation for each device.
     - Locked rows icp_accuracy and cm_error at -40, 27 and 125 C and at vtank 0.8 and 1.0 V at all corners (ss_cold is 1.62 V)
   * - R8
     - The 32-cycle park ends well before the outputs reach vtank at 70 uA. With en tied high the count starts during the supply ramp, from a counter in an unknown state.
     - serious
     - The control logic (rtl/ctrl.sv) is held in reset while en or the bias-good flag is low. It then forces the 700 uA setting for 64 reference cycles, applies the selected setting, and releases the PFD 32 cycles later.
     - Startup bench: row startup with en tied high through the supply ramp, and the project row startup_enable_late with en rising 0.5 us after it. The logic reset test in Icarus is not built yet.
   * - R9
     - The rows imply about 306 ngspice runs. At the first per-run estimates CI needed about 250 CPU-minutes, which is over 30 minutes on 8 cores before layout and the flow.
     - serious
     - One spo transient a sample holds all three levels and the calibration, 520 ns from the DC solution. The lock run lasts 4.6 us of simulated time, with the control logic in Icarus through d_cosim.
     - CI wall time and the longest run, recorded in the design notes
   * - R10
     - The overlap pulse cannot stay within 150 to 250 ps, because gate delays spread 1.9 to 2.7 times between ff at 125 C and ss at -40 C.
     - minor
     - The window is widened to 120 to 400 ps, with tails matched within 1 % at 3 sigma. The measured overlap is 233 ps at tt, 335 ps at ss and -40 C and 189 ps at ff and 125 C, with up and down equal within 0.5 ps. With the up and down paths four times larger it is 196, 271 and 165 ps, up and down equal to 0.01 ps (review of the scaled PFD below).
     - benches/pfd.sp, run by hand at tt, ss and -40 C, ff and 125 C (not yet a sign-off bench), and the spo row at ss_cold
   * - R11
     - Chopping turns the 3-sigma source mismatch (about 10 uA at 700 uA) into a line at half the reference frequency of about -48 dBc. The reference-spur row does not see it.
     - minor
     - The loop model reports the half-reference line at mean plus 3 sigma beside the reference spur, and the datasheet lists both.
     - Loop model, not built yet and on the pending list
   * - R12
     - Threshold mismatch of minimum-size input inverters alone gives 4.4 ps of skew between ref and div at 3 sigma, above the 3 ps share.
     - minor
     - The input inverters are more than four times minimum area, identical for ref and div, and equally loaded.
     - spo row over mismatch
   * - R13
     - A diode-connected PMOS holds the dump node near 0.9 V while the fold nodes sit near 1.4 V at ss. The tail node then steps at each edge.
     - minor
     - A replica source of 16 units with its own regulated cascode holds the dump node (cells/out.spice).
     - spo row
   * - R14
     - The lock estimate left out the park and the bias start. Counted from enable, lock comes near 3.2 us.
     - minor
     - Time zero of the lock figure is the release of the PFD (falling edge of hold), with the bias settled.
     - Lock rows and tests/test_lock.py
   * - R15
     - The divider-loading example was low by a factor of 2. The current leaves one output and enters the other, and 0.4 uA at 70 uA costs 114 ps.
     - minor
     - Corrected in the architecture plan, section Why the output stage is chopped. No test is needed.
     - None

Second review
-------------

A second review of the corrected plan raised three more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 30 10 20

   * - id
     - failing case
     - severity
     - fix or reason for none
     - status
     - covered by
   * - S1
     - Chopping carries the chopped drain capacitances across the regulator offsets in the same direction each cycle, and their charge does not cancel (about 57 ps at 70 uA for 2 mV and 1 pF).
     - serious
     - Each regulating amplifier senses the drain of the source or sink it serves and is exchanged with it. Its output is switched between the two cascode gates by the chopping phases. Each chopped drain then keeps its voltage, and the fold nodes alternate.
     - fixed in the circuit; the exchange of the regulator outputs leaves a charge per exchange that follows the output level, open and listed
     - chopper_residual row and spo row over mismatch (30 samples)
   * - S2
     - A lock run that ends soon after release lets a loop that never locks pass.
     - serious
     - The lock bench runs 4.5 us, at least 3.5 us past release. measure.lock prints no lock_us unless the run lasts 3.5 us after release, both clocks are present and the final 1 us of edge pairs lies within 50 ps.
     - fixed
     - tests/test_lock.py, with a run that is too short, missing div edges and a loop that never locks
   * - S3
     - The phase-offset row does not test the ends of the tank common-mode range (vtank 0.8 and 1.0 V, where the outputs reach 0.6 and 1.2 V).
     - serious
     - The project row spo_tank_ends holds spo.spo_ps within +/-15 ps at vtank 0.8 and 1.0 V for 70 and 700 uA at all corners, at nominal and without mismatch. Where it is unmet it is listed in signoff/pending.
     - open and listed
     - spo_tank_ends row

Review of the first circuit
---------------------------

The whole first-cut macro was read and its failing runs repeated with more nodes saved, by
reviewers who had no part in it. Each case below comes from those runs. The fixes were built
and are covered as listed. The figures quoted under "status" come from the whole sign-off run
named in the design notes, unless a bench and corner are given.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 30 10 20

   * - id
     - failing case
     - severity
     - fix or reason for none
     - status
     - covered by
   * - C1
     - The common-mode amplifier was starved (first-stage tail near icm/22, 0.1 uA at 700 uA) and slewed at 0.03 to 0.3 V/us. Large disturbances lasted microseconds, which broke the ss_cold and ff_hot lock runs and start-up at ss_cold.
     - serious
     - New amplifier in cells/cmfb.spice: a folded cascode on a fixed 10 uA bias with a degenerated native input pair, PI zero near 0.7 MHz, a sink gate fed forward from the bias and trimmed by a fixed degenerated NMOS, and a start-up assist of two window comparators (about 90 mV either side of the tank) that pull the source gate or push the sink diode and hold the integrator at its resting level. The crossover stays at 1.65 to 3.4 MHz because the trim gain does not depend on the setting, so no switched degeneration is needed.
     - loop fixed; recovery within 1 us not met in every start, listed
     - cm_phase_margin row (36 runs), project row cm_recovery (benches/cmrecover.sp), startup and lock rows
   * - C2
     - The spo bench pinned the outputs by .ic, so the integrator started off its equilibrium and the measured cycles lay inside a common-mode transient.
     - serious
     - Every settled bench (spo, pump, idd, cmloop, selstep, chopper, regloop) starts from the circuit's own DC solution: Newton alone from the nodesets that a pseudo-transient leaves (design notes, operating points). measure.spo prints cm_drift_mv and fails above 1 mV or with an output outside 0.55 to 1.25 V.
     - fixed
     - spo and spo_tank_ends rows; tests/test_spo.py
   * - C3
     - One 135 ns spo pass cost 35 to 45 CPU-s, a lock run 14 to 21 CPU-min, and the first whole run about 440 CPU-min.
     - serious
     - One transient per spo sample with all levels and the calibration, the pump current read at the core pins, trtol=1 with a 1 ns maximum step (37 CPU-s a sample against 92); the pump bench as operating points; start-up runs of 3 us; startup_enable_late at ss_cold alone.
     - improved, the 200 CPU-minute budget not yet met
     - CPU table in the design notes
   * - C4
     - The transmission gates handing each regulator's output to a cascode gate were nearly off at ss_cold (about 1 Mohm into 2 pF), so offsets of the regulators returned as phase offset.
     - serious
     - Standard-Vt cascodes put the gates away from mid-rail, low-Vt hand-over gates with full-rail drive settle in under 0.3 ns at every corner, and the regulators are single-stage amplifiers crossing over at 15.8 to 35 MHz, so an exchange settles within a few ns.
     - hand-over fixed; a level-dependent charge per exchange found, listed
     - project row chopper_residual (benches/chopper.sp over 10 mismatch samples); spo row
   * - C5
     - A change of setting threw the common mode by 0.3 to 0.8 V, the setting was applied on the releasing edge, and the selects were synchronized separately.
     - serious
     - The sink gate is fed forward from the source bias. rtl/ctrl.sv takes a select word only after two equal samples, applies the selected setting 32 cycles before release, and raises hold one cycle before any new setting.
     - fixed at every corner on the select step
     - project row select_step (benches/selstep.sp), startup rows
   * - C6
     - Output resistance at ff_hot cost 7.3 to 8.5 ps against a 2 ps budget line; the PMOS regulator ran out of range at 70 uA.
     - serious
     - New regulators with more gain and range; 8.7 to 24 Mohm per side at 700 uA and 178 to 445 Mohm at 70 uA at the swing ends.
     - fixed at DC
     - pump bench (rout_p_mohm, rout_n_mohm); spo_tank_ends row
   * - C7
     - Off select switches leaked 0.42 uA into vbn at ff_hot, so icp_accuracy read +9.77 % at 70 uA.
     - serious
     - Unused branches are switched off at their gates, and the stage-one mirrors are cascoded.
     - see icp_accuracy in the results
     - icp_accuracy row at ff_hot
   * - C8
     - None of the five regulating loops had a loop-gain run.
     - serious
     - benches/regloop.sp breaks each loop at the regulator output with a series voltage and a shunt current injection, in both chopper phases, with the real cascode, hand-over switch and load.
     - 56.6 degrees or more wherever the operating point converges
     - project rows regulator_margin_p, regulator_margin_n and regulator_margin_dump
   * - C-m1
     - The idd window was not settled (3.28 mA read against 3.585 mA of DC core current).
     - minor
     - The idd bench starts from its DC solution and averages 20 whole cycles from 10 cycles after release, and fails on common-mode drift over 1 mV.
     - fixed
     - supply_current row
   * - C-m2
     - The bias-good flag detects the input current only, not the mirror or cascode voltages.
     - minor
     - No change. The start-up bench now requires the pump current within 10 % and every regulator output more than 0.15 V from either rail after release, so a bias that is good for the flag but wrong for the pump fails there.
     - open by choice
     - startup rows (measure.startup)
   * - C-m3
     - The NMOS regulator tail sat in triode at ss_cold.
     - minor
     - New regn with a low-Vt input pair; the tail has 223 mV above saturation.
     - fixed
     - regloop row at ss_cold
   * - C-m4
     - The tails at 70 uA sit 14 to 21 mV above saturation, and the tail cascode is in triode at ss, 125 C, 700 uA (-54 mV).
     - minor
     - Not changed yet. It needs a lower vbnc or wider steering pairs.
     - open, listed
     - icp_accuracy at ss_cold
   * - C-m5
     - The n-side PMOS cascode had 57 mV of margin at ss_cold, vtank 1.0 V, +0.4 V.
     - minor
     - Standard-Vt cascodes; 81 mV at -40 C. At 125 C and 700 uA the p-side cascode has 29 mV, because the source, chopper and cascode do not fit 0.42 V at 800 uA with 70 mV each.
     - open at 125 C, listed
     - icp_accuracy and cm_error at vtank 1.0 V
   * - C-m6
     - The cmloop bench's ac analysis solved a new operating point after the pins were released and failed at some settings.
     - minor
     - The bench uses a pseudo-transient operating point with starting values for the bias and integrator.
     - fixed, 36 of 36 runs print a figure
     - cm_phase_margin row
   * - C-m7
     - The pump and cmloop benches park the chopper, so no bench exercised the hand-over gates.
     - minor
     - benches/chopper.sp runs the chopper with the outputs held and the tails idle.
     - fixed
     - chopper_residual row
   * - C-m8
     - The chop toggle had no reset.
     - minor
     - hold resets the toggle (cells/pfd.spice), so the chopper is parked while the PFD is held and the first falling ref edge after release always starts the same phase.
     - fixed
     - startup rows

Review of the redesigned common-mode loop
-----------------------------------------

The new common-mode loop, its start-up assist and the new output stage were reviewed by a
reviewer who had no part in them and got only the specification, the plan and the changed
cells. The reviewer ran copies of the benches on the first version of the loop (window of
about 150 mV, 4 pF integrating capacitor). The second version narrowed the window and sped up
the integrator before this table was entered.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 10 17

   * - id
     - failing case
     - severity
     - fix or reason for none
     - status
     - covered by
   * - L1
     - Recovery missed 1 us at tt as well as at the corner ends: from vdd at tt, 70 uA the common mode was still 32 to 39 mV off after 1.5 us, and at ss_cold, 700 uA up to 100 mV. The integrator hold acted through the zero resistor only, and after the assist let go 150 mV from vtank the loop tailed off slowly.
     - serious
     - Window narrowed to about 90 mV, a 1 pF integrating capacitor behind 220 kohm (zero near 0.7 MHz), quieter thresholds and a stronger sink push. Every start now settles within 1.5 us, 11 of 24 within 1 us, worst 1.24 us.
     - open, listed
     - cm_recovery row
   * - L2
     - The high comparator's output cannot fall below its pair's common source, so at ff, 1.98 V, 125 C, vtank 1.0 V the sink push never fires and its first inverter sits near its trip point.
     - serious
     - A PMOS stage with a 1 uA current load now reads the comparator output against vdd. The crossed corner x_ff_lv (ff, 1.62 V, 125 C) showed the same fault, with the output held near 0.94 V.
     - fixed
     - cm_recovery row: ff_hot settles within 0.91 us
   * - L3
     - The comparators chatter, four to six toggles within 100 ns, because they have no hysteresis.
     - minor
     - The thresholds are bypassed by capacitors and no longer glitch by more than about 5 mV. Hysteresis is not added yet.
     - open, listed
     - cm_recovery row
   * - L4
     - With a pump held on at ss, 1.62 V, 125 C, vtank 0.8 V, 700 uA the common-mode error is -18.7 mV, because the integrating node must reach 1.05 V and leaves the fold cascode 76 mV of drain voltage.
     - minor
     - Not fixed yet. A wider trim device or a higher fold node is planned. The row is met with 6 mV of margin.
     - open
     - cm_error row at ss_cold, 125 C

Review of the faster regulators
-------------------------------

The faster regulating amplifiers and the new output stage of the upper assist comparator were
reviewed by a reviewer who had no part in them and got the specification, the plan and the
changed cells. The reviewer ran copies of the regloop and cmrecover benches and standalone
headroom sweeps of both amplifiers at ss, 1.62 V and at ff, 1.98 V, on nominal devices. The
pump, spo, chopper, start-up and idd benches were not run in the review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 10 17

   * - id
     - failing case
     - severity
     - fix or reason for none
     - status
     - covered by
   * - R1
     - The sink regulator's output mirror (standard-Vt PMOS, w=9 l=2) could not carry three quarters of 60 uA at ss, 1.62 V, -40 C: node c sat at 0.069 V, Xma was 91 mV into triode, and the sink drains sat 56 to 61 mV below vrefn.
     - medium
     - Low-Vt mirror of w=9 l=1, and diodes and mirrors of twice the width, so the same currents run at a lower overdrive.
     - fixed
     - regulator_margin_n, spo
   * - R2
     - The sink regulator's input pair was 84 mV into triode at ss, 1.62 V, 700 uA, 125 C and 151 mV at ff, 1.98 V, 125 C.
     - medium
     - The wider diodes sit lower and give the pair its drain-source back.
     - fixed
     - regulator_margin_n
   * - R3
     - The weaker cascode-gate diode of the source regulator left its output cascode Xmk 59 to 306 mV into triode at ff, 1.98 V, 125 C for the real gate levels (1.1 to 1.35 V), so the loop gain fell by 18 dB and the output resistance at 70 uA to 30 to 34 Mohm against 30 Mohm.
     - medium
     - The diode is back at l = 1.5, and Xmk is four times wider, so its low overdrive keeps Xmb saturated under a high pk.
     - fixed
     - regulator_margin_p, spo
   * - R4
     - The regloop bench gave no value at ff_hot, 700 uA, -40 C, because its operating point failed.
     - medium
     - Every settled bench now takes its operating point by Newton from the state of a pseudo-transient (design notes). All 18 regloop runs give a margin in the whole run at revision e6f4fe6.
     - fixed
     - regulator margin rows
   * - R5
     - With en low at ff, 1.98 V, 125 C the flag of the upper comparator floated high, because its current load comes from icm, which is off. The sink push then ran and the core drew 157 uA against 13 uA.
     - low
     - An nmos holds the flag low while en is low.
     - fixed
     - none: no row covers the current with en low
   * - R6
     - The five regulators draw about 0.54 mA more.
     - medium
     - The idd bench reads 4.76 mA at tt against 5 mA.
     - accepted
     - supply_current
   * - R7
     - At 36 to 38 MHz of crossover (125 C, 70 uA) a step still keeps about 10 % at the end of a phase.
     - low
     - Judged by the chopper and spo benches, which read -3.8 ps (70 uA) and -5.5 ps (700 uA) at +0.4 V with the tails idle.
     - open, listed
     - chopper_residual, spo

Review of the chopping-toggle reset and the scaled PFD
------------------------------------------------------

The static reset of the chopping toggle and the larger up and down paths of the PFD were
reviewed by a reviewer who had no part in them and got the specification, the plan and the
changed cell. The reviewer ran the PFD bench and a bench of its own (a release with the toggle
clock high and one with it low, and operating points in hold) at tt, at ss, 1.62 V, -40 C and
at ff, 1.98 V, 125 C, with the old and the new cell side by side. The 30-sample spo figures and
the idd, spo and lock benches of the whole macro were not run in the review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 10 17

   * - id
     - failing case
     - severity
     - fix or reason for none
     - status
     - covered by
   * - P1
     - With hold high and the toggle clock low, qb still floated (1.56 V at tt, 0.81 V at ss,
       -40 C, 1.98 V at ff in a DC solution taken with ref high). Chop and chopb stayed
       complementary, and the first falling ref edge inside hold set them.
     - low
     - A minimum nmos holds qb low while reset is high. The pmos above it is off in reset, so
       nothing fights.
     - fixed
     - spo, lock
   * - P2
     - The design notes gave the parked phase backwards (chop is high and chopb low in hold).
     - low
     - Corrected.
     - fixed
     - reading
   * - P3
     - The overlap figures of the first review were stale: 196 ps at tt, 271 ps at ss, -40 C
       and 165 ps at ff, 125 C with the scaled paths, inside the 120 to 400 ps window.
     - low
     - Updated in the first review's table. Up and down overlaps stay equal to 0.01 ps.
     - fixed
     - pfd bench
   * - P4
     - The PFD bench read a skew of -1.65 ps, because ref drove two PFDs and div one. Each
       input now loads its source with about 33 fF, against 8 fF before.
     - low
     - The gain copy takes ref from its own source. In the chip a source-resistance
       difference between ref and div costs about 0.033 ps per ohm.
     - fixed
     - pfd bench
   * - P5
     - The released PFD draws 217 uA at tt against 130 uA before, so the supply current
       projects to about 4.86 mA against 5 mA, and the PFD alone passes the plan's 0.2 mA
       line for PFD and logic.
     - low
     - None in the cell. The whole run at revision e6f4fe6 reads 4.86 mA, inside the limit.
     - measured, met
     - supply_current

Review of the second circuit
----------------------------

The circuit at the end of the corner work was reviewed by a reviewer who had no part in it and
got the specification, the plan, the cells, the benches, the measurements, the notes and the
pending list. Runs of the spo bench at tt (three mismatch samples and the nominal tank ends at
70 and 700 uA, five samples at 140 and 350 uA) were repeated with ammeters in series with every
source, sink and cascode drain and with the inner nodes saved, once with the pump pulses tied
off and once with the mismatch of the regulators removed. The spo, spo_tank_ends, startup,
cm_recovery and chopper_residual rows stay pending with their figures while the drawing, the
model, the logic flow and the datasheet are built. D2 to D4 are for the round of circuit work
that follows. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 10 17

   * - id
     - failing case
     - severity
     - fix or reason for none
     - status
     - covered by
   * - D1
     - CI was near its limit before any of the layout, the model, the flow or the faults was in
       it. The last three landings took 3784, 4718 and 4956 s of CI's 7200 s, one spo sample
       took 155 CPU-s on another machine against 84 CPU-s in the design notes, and a lock run at
       ss_cold did not finish within 30 minutes there with five other simulations beside it.
     - serious
     - Cheaper benches, each compared side by side with its old deck on one machine (design
       notes, run times).
     - partly fixed: spo at 0.73 to 0.89 of its old CPU, not 0.4; lock 0.74; the other
       benches 0.42 to 0.68. The extracted core then costs 1.6 times the schematic's CPU on
       the spo bench even with its parallel transistors merged. The CPU budget stays open.
     - CPU per bench in the design notes; CI wall time and CPU of each signoff run printed by
       .ci/run
   * - D2
     - The offset that follows the output level comes from the chopper's exchange edges, not
       from output resistance. At tt, 700 uA, vtank 0.8 V and -0.4 V the nominal offset is
       +8.77 ps, of which the DC part is 43 nA (+0.57 ps). A burst of +11.5 ps arrives within
       1 ns of each chop edge, while the make-before-break edges kick the fold nodes and sink
       drains, and the cascodes, whose drains sit 0.4 V apart, answer the kicks differently.
       With up and down tied off the run reads +8.82 ps.
     - serious
     - Keep the fold nodes and the sink drains still through the exchange (edges whose charge
       cancels, smaller exchange switches, or an exchange made while the sources and sinks are
       steered elsewhere) and shorten the hand-over step. On the extracted core unequal
       capacitance of the out block's paired nets adds to it (chopper residual -13.2 ps at
       700 uA with nominal devices), so the paired nets must also be drawn alike.
     - open, listed
     - spo and spo_tank_ends at every corner; a run with the pump pulses tied off at +/-0.4 V
   * - D3
     - Regulator offsets set the half-reference line. In mismatch sample 2 at tt the regulated
       drains differ by 33.7 mV and 14 mV, from a low-Vt mirror device 4 sigma off. The ripple
       reads 1264 ps (100 fC) at 70 uA and 282 ps at 700 uA, about -48 and -41 dBc as a line at
       50 MHz from the carrier, against -55 dBc for the reference spur.
     - serious
     - Regulator offsets of about 2 mV at 3 sigma or less, by larger mirror and input devices
       and standard-Vt devices where the headroom allows. Room for regulator devices four times
       their present area is left in the layout of out (strips of about 6,200 and 6,400 um²
       beside the two regulator rows).
     - open, room left
     - the model's half-reference line at mean plus 3 sigma beside the reference spur; the
       ripple of every spo sample
   * - D4
     - The pump's charge per unit of phase exceeds its setting while its DC current does not:
       +7.8 % at 700 uA, +11 % at 350 uA, +16 % at 140 uA and +25 % at 70 uA in the spo
       calibration at tt. The loop bandwidth follows this charge.
     - medium
     - The model takes its pump gain from a block run's charge per unit of phase, never from
       the setting. The cause (the exchange carries the charge of a source drain that has not
       settled) is for the round that follows.
     - open, listed
     - model bench; startup row
   * - D5
     - The supply current has 0.14 mA of margin, and wiring switched at 100 MHz costs 0.18 mA
       per pF at 1.8 V.
     - medium
     - Short chopper and PFD nets in the layout, and the figure checked on the extracted core
       before anything else is drawn around it. The chopping phases carry 32 and 26 fF in the
       extracted core, and the idd bench on the extracted core at tt reads 4.934 mA (``signoff
       sim``, revision 5b7e4f5), 0.066 mA inside the limit.
     - open, thin margin
     - supply_current; the idd bench on the extracted core
   * - D6
     - The crossed-corner tables of the design notes come from cells and benches older than the
       DC starts and the faster regulators.
     - medium
     - Each block's shortest bench was run again at both crossings on the cells at revision
       e533f18. The failures found (varactor overflow in the operating point at ss, 1.98 V;
       start-up at ss, 1.98 V, 700 uA; common mode, recovery and the spo window at ff, 1.62 V,
       125 C) stand in the pending list as one item.
     - run, failures listed
     - crossed-corner runs in the design notes
