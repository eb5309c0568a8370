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

Figures on the schematic, from the whole sign-off run `signoff run
signoff/doocp.toml` that `bash .ci/run` made in a fresh clone of this
revision. Every open row stands in `signoff/pending` with its reason.

| row | limit | result | where | status |
|---|---|---|---|---|
| lock_typical | at most 3 us | 2.37 us (+5 % and -5 %) | tt | met |
| lock_corners | at most 3 us | 2.37 us at tt, 2.09 us at ff_hot +5 %, no lock in 3.8 us at ss_cold and at ff_hot -5 % | all corners | open |
| supply_current | at most 5 mA | 3.28 mA | tt, 700 uA | met |
| icp_accuracy | within 10 % | -1.4 to +9.8 % at tt and ff_hot, up to -195 % at ss_cold with vtank 1.0 V | all | open |
| cm_error | within 25 mV | -26.8 mV at tt (125 C, pump held on), up to 612 mV at ss_cold | all | open |
| cm_phase_margin | at least 55 deg | 62.8 deg or more in 30 of 36 runs, 6 runs without an operating point | all | open |
| startup | at most 10 us | 3.1 to 4.1 us at tt and ff_hot, not settled in 6 us at ss_cold, 700 uA | all | open |
| startup_enable_late (project row) | at most 10 us | not settled in 6 us at ss_cold, 700 uA | all | open |
| spo | within 15 ps, 3 sigma | not measured: 23 of 180 mismatch samples without an operating point, others up to tens of ns at the swing ends | all | open |
| spo_tank_ends (project row) | within 15 ps | 170 ps at tt (70 uA, vtank 0.8 V), 243 ps at ss_cold (700 uA, vtank 1.0 V) | all | open |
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
