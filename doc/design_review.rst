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
     - The amplifier bias current (pin icm of the bias block) scales inversely with the setting, from 25 uA at 70 uA to 2.5 uA at 700 uA. The band is 0.3 to 8 MHz, with non-dominant poles at least five times above the highest crossover.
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
     - The control logic (rtl/ctrl.sv) is held in reset while en or the bias-good flag is low. It then forces the 700 uA setting and holds the PFD for 64 reference cycles before release.
     - Startup bench: row startup with en tied high through the supply ramp, and the project row startup_enable_late with en rising 0.5 us after it. The logic reset test in Icarus is not built yet.
   * - R9
     - The rows imply about 306 ngspice runs. At the first per-run estimates CI needed about 250 CPU-minutes, which is over 30 minutes on 8 cores before layout and the flow.
     - serious
     - Each spo level starts from an operating point with the outputs preset by .ic and runs 4 settling and 8 measured cycles, 135 ns in all. The lock run lasts 4.5 us of simulated time, with the control logic in Icarus through d_cosim.
     - CI wall time and the longest run, recorded in the design notes
   * - R10
     - The overlap pulse cannot stay within 150 to 250 ps, because gate delays spread 1.9 to 2.7 times between ff at 125 C and ss at -40 C.
     - minor
     - The window is widened to 120 to 400 ps, with tails matched within 1 % at 3 sigma. The measured overlap is 233 ps at tt, 335 ps at ss and -40 C and 189 ps at ff and 125 C, with up and down equal within 0.5 ps.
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
     - fixed in the circuit, not yet shown
     - spo row over mismatch (30 samples), which is still open for other causes and listed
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
