Design notes
============

The first circuit of doocp is the whole macro as schematic transistors: the
PFD, the steering switches, the chopped folded-cascode output stage with
regulated cascodes, the common-mode loop, the bias with its two select stages,
the loop filter and the synthesized control logic. Nothing is drawn yet. This
page keeps each design failure met on the way, with its cause and its fix, and
the run times that the verification plan depends on.

Changes from the architecture plan
----------------------------------

The dump node replica sits in the output stage (``out``) rather than in the
steering block, because all five regulating amplifiers then live in one cell
and share their two subcircuits (``regp`` and ``regn``).

Each regulating amplifier senses the drain of its own source or sink, ahead of
the chopper switch, and is exchanged with it. Its output is switched between
the two cascode gates by the chopping phases (break before make), so every
chopped drain keeps its own voltage and only the fold nodes alternate. The
plan had the regulators on the fold nodes, which carries the chopped drain
capacitance across the regulators' offset in the same direction every cycle.

The control logic has two views. ``build/ctrl.spice`` is the synthesized
netlist on the kit's cell netlists and is simulated by the idd bench, so that
the logic's supply current is counted. The lock and startup benches run the
same gate-level netlist in Icarus through ngspice's ``d_cosim``
(``rtl/ctrl_cosim.spice``), with kit buffers driving the PFD and the bias.

Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - failure
     - cause
     - fix
   * - Pump current 12 % low at ss, -40 C and 700 uA.
     - The bias mirrors used standard PMOS diodes of long channel, whose
       threshold is near 1.2 V at ss, -40 C. At 1.62 V the diode left the
       stage-one NMOS drains at 0.16 V, in triode.
     - Low-Vt PMOS in every bias mirror. The error at ss, -40 C fell to
       -5.8 % (DC operating-point run of bias, sw and out with an ideal
       common-mode hold, not a project bench).
   * - Pump current 11 % low at 70 uA.
     - The tail reference was a plain diode at Vgs while the tails sit at
       0.12 V of drain voltage under their cascode.
     - The reference unit is stacked under a seventh of the tail cascode, so
       its drain tracks the tail drain.
   * - Output resistance of the PMOS side 0.64 Mohm at tt, 700 uA and +0.4 V.
     - The regulating amplifier had short-channel loads and a gain near 15,
       and the sources sat at 0.2 V of drain voltage with 0.5 um channels.
     - Loads of 1 and 2 um and sources of 1 um channel. The pump bench at tt
       now gives 1.5 Mohm (125 C) to 3.9 Mohm (-40 C) per side at 700 uA,
       still short of the 3 Mohm budget at 27 C and 125 C. Open, see the
       pending list.
   * - Operating point printed ``out of range for cosh`` errors.
     - The kit varactor's charge expression overflows when dynamic gmin
       stepping drives a free output to thousands of volts.
     - Benches pin the outputs and filter nodes by ``.ic`` while the
       operating point is solved (spo, lock, idd), or start from zero with
       ``uic`` (pump, startup).
   * - The lock run took 113 s of CPU for 200 ns.
     - The transistor netlist of the control logic (31 cells) made five
       times the work of the analog blocks.
     - Lock and startup use the ``d_cosim`` view of the same gate netlist.
   * - With ``d_cosim`` the PFD was released after 34 cycles instead of 66.
     - An ``adc_bridge`` with separate low and high thresholds passes an
       unknown state on every clock edge, and Icarus takes the falling
       edge's 1 to x as a rising edge.
     - One threshold at half the supply.
   * - The 20 ps calibration step moved twice its charge.
     - With a 100 ps maximum step the simulator steps over the fold-node
       transients. At 70 uA the step moved 1.38 fC with 100 ps, 0.74 fC with
       20 ps and 0.79 fC with 10 ps (ideal 0.70 fC).
     - The spo bench uses a 20 ps maximum step.

Open failures
-------------

These were found by the first whole sign-off run on the schematic, named
below as the run, and are not mended yet. Each stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - failure
     - what was seen
   * - Common-mode loop stuck with both outputs near 0 V.
     - In some mismatch samples of the spo bench (tt, 700 uA, sample 1 at
       -0.4 V) the outputs fell to -0.06 and 0.34 V with vsink at 1.01 V and
       both NMOS regulators at their upper limit. The output followers then
       cut off the amplifier's input pair, whose output rises, so the loop
       has a second stable state. The offsets read tens of nanoseconds in
       such samples.
   * - Common-mode loop slow to leave saturation at ss, 1.62 V.
     - Starting from zero with vtank at 1.0 V, the outputs overshoot to the
       supply and the loop needs more than 10 us to recover (pump bench,
       first slots at ss_cold, up to 612 mV of error) or does not settle
       within the 6 us start-up run at 700 uA.
   * - Common-mode error with a pump held on at 125 C.
     - -26.8 mV at tt, 700 uA, vtank 0.8 V against the 25 mV limit. The
       amplifier output runs out of range when it takes Icp/2 off the sinks.
   * - Offset at the swing ends.
     - 8.7 to 40 ps at 700 uA and 14.9 to 170 ps at 70 uA on nominal devices
       at vtank 0.8 and 1.0 V (spo_tank_ends at tt). The output resistance of
       the regulated cascodes is 1.5 to 3.9 Mohm per side at 700 uA (pump
       bench, tt), where the budget needs 3 Mohm at 700 uA and 30 Mohm at
       70 uA.
   * - Phase margin not measured in some runs.
     - The cmloop bench's operating point still overflows the varactor's
       charge expression in 6 of 36 runs. The other runs give 62.8 degrees
       or more.

Run times
---------

CPU time of one ngspice run at tt, from the runs behind the figures in this
page. A whole sign-off run holds about 330 runs, of which the 180 mismatch
samples of the spo row and the 18 start-up and lock runs take most of the time.

.. list-table::
   :header-rows: 1

   * - bench
     - simulated time
     - CPU of one run
   * - spo, one sample
     - four passes of 135 ns
     - about 75 s
   * - pump, one setting
     - 45 us, pumps held
     - about 35 s
   * - cmloop, one setting
     - ac sweep
     - about 6 s
   * - lock, one run
     - 4.5 us
     - about 10 min
   * - startup, one run
     - 6 us
     - 10 to 15 min
   * - idd
     - 1.3 us, transistor logic
     - about 3.5 min

A whole ``bash .ci/run`` in a fresh clone with an empty HOME took 60 min 41 s
of wall time on eight cores (441 CPU-minutes), of which ``signoff run`` took
3636 s. The longest single run in it was the lock run at tt with a -5 %
frequency error, 937 s of wall time while the machine was fully loaded. The
whole run fits the two-hour limit of CI on eight cores but not on two, so the
start-up and lock runs must shrink before a machine with fewer cores can carry
CI.
