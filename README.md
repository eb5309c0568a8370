# doocp

doocp is the charge-pump and loop-filter hard macro of the 1.6 GHz clock
synthesizer of an automotive radar baseband chip, on SKY130 at 1.8 V. Every
synthesizer on the chip instantiates it as its loop core. It takes the 100 MHz
reference and the divided VCO clock, compares their phases and drives the
differential varactor controls of the VCO. Its headline figure is a static
phase offset of at most 15 ps (mean plus 3 sigma over mismatch, no trim) from
-40 to 125 C and 1.62 to 1.98 V.

The pump is a differential folded cascode whose common-mode feedback follows
the VCO tank's common mode, so the varactors stay centred as the tank bias
moves. Its PMOS sources and NMOS sinks are exchanged between the two sides at
every reference cycle, together with their regulating amplifiers, so that
their mismatch alternates in sign and cancels over two cycles. The sink gate
is fed forward from the source bias and trimmed by an integrating amplifier
on a fixed bias, and a start-up assist brings the outputs to the tank common
mode after enable.

```
            +-----------------------------------------------------------+
 ref ------>|  pfd (TSPC, NAND reset) --up/dn--> sw (steering, tails)   |
 div ------>|     |  chop                            | fp, fn, dump     |
            |     v                                  v                  |
            |  ctrl (logic) --hold, s0, s1-->  out (chopped sources,   |--> vctrlp
 en ------->|     ^                             regulated cascodes,    |--> vctrln
 sel0,1 --->|     | bgood                       sinks)                 |
 ibias ---->|  bias (1|2, 1|5) --------------->  ^ vsink               |
 vtank ---->|                                  cmfb (followers, PI)    |
            |                                  lf (500 ohm, 180 pF, 40 pF per side)
            +-----------------------------------------------------------+
```

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ref, div | input | reference and divided clocks, full-swing CMOS |
| vtank | input | VCO tank common mode, 0.8 to 1.0 V, drives gates only |
| ibias | input | 10 uA into the pin |
| en | input | enable, active high, asynchronous |
| sel0, sel1 | input | pump current 70, 140, 350, 700 uA for sel1 sel0 = 00, 01, 10, 11 |
| vctrlp, vctrln | output | differential varactor control, common mode at vtank, +/-0.4 V differential |

## Results

Figures on the schematic. The whole sign-off run `signoff run signoff/doocp.toml`
of revision 49c000a took 4906 s of wall time and 615 CPU-minutes on eight cores.
The regulators and the start-up assist changed after it, so most figures below
come from `signoff sim` runs of single benches at the revision named. Every open
row stands in `signoff/pending` with its reason. Nothing is drawn yet.

| row | limit | result | where | status |
|---|---|---|---|---|
| spo | within 15 ps, 3 sigma | nominal devices at tt: within 0.001 ps at 0 V; the chopper bench reads -3.8 ps at 70 uA and -5.5 ps at 700 uA at +0.4 V (ee2b909), and the spo bench +/-1.3 ps and +/-7.6 ps at the tank ends before the headroom fixes (931d1ac); mismatch samples not yet settled | all | open |
| spo_tank_ends (project row) | within 15 ps | as above; 700 uA at vtank 1.0 V fails the drift check (931d1ac) | all | open |
| icp_accuracy | within 10 % | -15.3 to +11.0 % at tt, 70 uA, from operating points that are not DC solutions (931d1ac) | all | open |
| cm_error | within 25 mV | -28.2 mV at tt, 700 uA, vtank 1.0 V, same cause (931d1ac) | all | open |
| cm_phase_margin | at least 55 deg | 87.3 to 105.4 deg, 36 of 36 runs (49c000a) | all | met |
| startup | at most 10 us | 70 uA reads +44 % pump charge at tt (931d1ac); 700 uA settled at 1.99 us (49c000a) | all | open |
| startup_enable_late (project row) | at most 10 us | 2.53 us at 700 uA (49c000a), 70 uA as startup | ss_cold | open |
| lock_typical | at most 3 us | 1.44 us at +5 %, 1.64 us at -5 % after release (`signoff sim` of the lock bench at revision 7787a26) | tt | met |
| lock_corners | at most 3 us | 1.27 to 1.64 us after release, worst tt at -5 % (the same runs at each corner) | all | met |
| supply_current | at most 5 mA | 4.76 mA (931d1ac) | tt, 700 uA | met |
| select_step (project row) | at most 1 us | 0 to 0.079 us, peak 30 mV (931d1ac) | all | met |
| cm_recovery (project row) | at most 1 us | 0.91 us at ff_hot, 1.025 us at tt, 1.19 us at ss_cold (776bcbf) | all | open |
| regulator margins (project rows) | at least 55 deg | 63.0 deg or more; 3 of 18 runs lose their operating point to a varactor overflow (ee2b909) | all | open |
| chopper_residual (project row) | within 2 ps, 3 sigma | 2.45 ps of 4 samples at tt, 70 uA (931d1ac) | all | open |
| model_agreement, reference_spur | 5 ps, -55 dBc | loop model not built yet | | open |
| logic and flow rows | 0 failures, 0 violations, no negative slack | not built yet | | open |

## Use

The project needs `signoff`, the sign-off command installed on this machine,
together with ngspice, Yosys, Icarus Verilog and Python 3 with numpy and
pytest. Only a run whose last line reads SIGNOFF PASS is signed off. Until
then every open item stands in `signoff/pending`.

Build the control logic, then run the main job, the closed-loop lock at the
typical corner:

```
make
signoff sim signoff/doocp.toml lock --corner tt
```

Run the tests of the measurement code:

```
python3 -m pytest -q tests
```

`bash .ci/run` builds everything, runs the tests and then `signoff run` on
every configuration in `signoff/`.

## Layout of the repository

| folder | contents |
|---|---|
| cells | one SPICE subcircuit per block, the core `core.spice` (sw, out, cmfb, bias) and the top level `doocp.spice` |
| rtl | the control logic and its `d_cosim` view |
| benches | ngspice testbenches, one per row group, and `pfd.sp`, which is run by hand |
| measure | measurement code read by the benches' post scripts |
| tests | pytest tests of the measurement code, inputs in `tests/cases` |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design review, design notes |
