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

Figures on the schematic from the whole sign-off run `signoff run signoff/doocp.toml`
of revision e6f4fe6 (3260 s of wall time and 432 CPU-minutes on eight cores),
except where a bench run is named. Every settled bench starts from a DC solution.
Every open row stands in `signoff/pending` with its reason. Nothing is drawn yet.

| row | limit | result | where | status |
|---|---|---|---|---|
| spo | within 15 ps, 3 sigma | +18.9 and -18.6 ps at tt, 70 uA, +21.7 and -21.8 ps at tt, 700 uA, up to 34.5 ps at ss_cold and 44.9 ps at ff_hot; 179 of 180 runs | all | open |
| spo_tank_ends (project row) | within 15 ps | -19.4 to +19.6 ps, 3 of 12 outside | all | open |
| icp_accuracy | within 10 % | -0.96 to +4.63 % | all | met |
| cm_error | within 25 mV | -18.7 to -0.12 mV | all | met |
| cm_phase_margin | at least 55 deg | 87.5 to 105.5 deg, 36 of 36 runs | all | met |
| startup | at most 10 us | 700 uA settles by 1.99 us; 70 uA reads +37.9 to +44.2 % pump charge | all | open |
| startup_enable_late (project row) | at most 10 us | 700 uA settles by 2.55 us; 70 uA reads +37.9 % pump charge | ss_cold | open |
| lock_typical | at most 3 us | 1.47 us at +5 %, 1.66 us at -5 % after release | tt | met |
| lock_corners | at most 3 us | 1.28 to 1.66 us after release | all | met |
| supply_current | at most 5 mA | 4.86 mA | tt, 700 uA | met |
| select_step (project row) | at most 1 us | 0 us at every corner and setting | all | met |
| cm_recovery (project row) | at most 1 us | 0.76 to 1.14 us, 3 of 6 above 1 us | all | open |
| regulator margins (project rows) | at least 55 deg | 63.4 deg or more, 18 of 18 runs each | all | met |
| chopper_residual (project row) | within 2 ps, 3 sigma | 6.16 ps at 70 uA, 2.66 ps at 700 uA (9 of 10 samples) | tt | open |
| model_agreement, reference_spur | 5 ps, -55 dBc | loop model not built yet | | open |
| logic and flow rows | 0 failures, 0 violations, no negative slack | not built yet | | open |

## Layout

The core (sw, out, cmfb and bias) is drawn in Magic by one Tcl script per block
and a core script that places and wires them (`layout/`). It is free of DRC
errors in KLayout and Magic and matches its schematic `cells/core.spice`.
Each block's paired devices are drawn as common-centroid arrays with dummies
(the up and down tails in one array). The extracted core, with capacitance,
is judged by `signoff/core.toml`. The locked rows of `signoff/doocp.toml`
simulate the core's schematic loaded with the wire capacitance of its
extraction, because the extracted netlist doubles the CPU of a whole run
(design notes, layout).

![core layout](doc/core_layout.png)

## Use

The project needs `signoff`, the sign-off command installed on this machine,
together with ngspice, Magic, Netgen, KLayout, Yosys, Icarus Verilog and
Python 3 with numpy and pytest, and the sky130A kit under `$PDK_ROOT`. Only a
run whose last line reads SIGNOFF PASS is signed off. Until then every open
item stands in `signoff/pending`.

Build the control logic and the layout, then run the main job, the
closed-loop lock at the typical corner, and the checks of the drawn core:

```
make
signoff sim signoff/doocp.toml lock --corner tt
signoff run signoff/core.toml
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
| cells | one SPICE subcircuit per block, the core `core.spice` (sw, out, cmfb, bias), the core with its extracted wire loads `core_estimated.spice` and the top level `doocp.spice` |
| layout | Magic Tcl scripts of the four core blocks and of the core |
| scripts | the gate netlist writer for the logic, the reduction of the extracted netlist and the layout picture |
| rtl | the control logic and its `d_cosim` view |
| benches | ngspice testbenches, one per row group, and `pfd.sp`, which is run by hand |
| measure | measurement code read by the benches' post scripts |
| tests | pytest tests of the measurement and netlist code, inputs in `tests/cases`, planted faults in `tests/faults` |
| signoff | the sign-off configurations (`doocp.toml`, `core.toml`), the locked limits and the pending list; `extra/` holds configurations run outside CI |
| doc | design review, design notes |
