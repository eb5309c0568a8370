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

The locked rows of `signoff/doocp.toml` simulate the core's schematic loaded with
the wire capacitance of its extraction (S in the table); the rows of
`signoff/core.toml` simulate the extracted core (E). Figures come from the CI run
named below, except where another run is named. Every settled bench starts from a DC
solution. Every open row stands in `signoff/pending` with its reason.

| row | limit | result | netlist | where | status |
|---|---|---|---|---|---|
| spo | within 15 ps, 3 sigma | +21.3 and -17.7 ps at tt, 70 uA, +22.1 and -22.1 ps at tt, 700 uA, up to 34.6 ps at ss_cold and 51.5 ps at ff_hot | S | all | open |
| spo_tank_ends (project row) | within 15 ps | -19.5 to +19.7 ps, 3 of 12 outside | S | all | open |
| icp_accuracy | within 10 % | -0.96 to +4.63 % at DC; the charge per unit of phase is higher (design review, D4) | S | all | met |
| cm_error | within 25 mV | -18.7 to -0.12 mV | S | all | met |
| cm_phase_margin | at least 55 deg | 86.2 to 105.2 deg, 36 of 36 runs | S | all | met |
| startup | at most 10 us | 700 uA settles by 1.99 us; 70 uA reads +41.7 to +45.5 % pump charge | S | all | open |
| startup_enable_late (project row) | at most 10 us | 700 uA settles by 2.56 us; 70 uA reads +41.5 % pump charge | S | ss_cold | open |
| lock_typical | at most 3 us | 1.48 us at +5 %, 1.64 us at -5 % | S | tt | met |
| lock_corners | at most 3 us | 1.27 to 1.64 us, 6 of 6 runs | S | all | met |
| supply_current | at most 5 mA | 4.867 mA (4.934 mA on the extracted core) | S | tt, 700 uA | met |
| select_step (project row) | at most 1 us | 0 us at every corner and setting (0.35 and 0.42 us on the extracted core at tt) | S | all | met |
| cm_recovery (project row) | at most 1 us | 0.75 to 1.14 us, 3 of 6 above 1 us | S | all | open |
| regulator margins (project rows) | at least 55 deg | 63.4 deg or more, 18 of 18 runs each | S, blocks | all | met |
| chopper_residual (project row) | within 2 ps, 3 sigma | 7.87 ps at 70 uA | S | tt | open |
| core_cm_swing (project row) | within 10 mV | -3.9 to -1.5 mV at +/-0.4 V | E | all | met |
| core_chopper_balance (project row) | within 1 ps | +0.31 ps at 70 uA, -0.63 ps at 700 uA | E | tt | met |
| core_cm_offset (project row) | within 10 mV, 3 sigma | -59.1 and +48.1 mV at 70 uA, -60.0 and +41.9 mV at 700 uA (9 of 10 samples) | E | tt | open |
| core_unit_current (project row) | within 4 %, 3 sigma | -10.2 to +16.6 % at 70 uA, -7.3 to +6.9 % at 700 uA | E | tt | open |
| core_tail_match (project row) | within 1 %, 3 sigma | -3.0 to +2.8 % at 70 uA, -1.8 to +1.4 % at 700 uA | E | tt | open |
| model_agreement, reference_spur | 5 ps, -55 dBc | loop model not built yet | | | open |
| logic and flow rows | 0 failures, 0 violations, no negative slack | not built yet | | | open |

The drawn core passes DRC in KLayout and Magic and matches its schematic. Two
planted faults are caught: the n-side follower of cmfb on vctrlp (schematic
and layout) by core_cm_swing, and the hand-over tracks of the out block drawn
in plain order (layout alone, which LVS cannot see) by core_chopper_balance.
CI (`bash .ci/run` in a fresh clone with an empty HOME at revision 5658865)
took 34.5 minutes on eight cores: `signoff run signoff/core.toml` 154 s of
wall time and 488 CPU-s, `signoff run signoff/doocp.toml` 1906 s and 15137
CPU-s, both SIGNOFF OPEN. Its circuits and benches are those of revision
c369323 but for the 4.67 us lock run, and every other CI figure of the table
read the same in both runs. The CI that landed revision 2f29efa took 5495 s,
so the CPU budget stays open (`signoff/pending`).

## Layout

The core (sw, out, cmfb and bias) is drawn in Magic by a Tcl script per block
(sw and bias share a row placer) and a core script that places and wires them
(`layout/`). It is free of DRC
errors in KLayout and Magic and matches its schematic `cells/core.spice`.
Each block's paired devices are drawn as common-centroid arrays with dummies
(the up and down tails in one array). The extracted core, with capacitance,
is judged by `signoff/core.toml`. The locked rows of `signoff/doocp.toml`
simulate the core's schematic loaded with the wire capacitance of its
extraction, because the extracted netlist doubles the CPU of a whole run
(design notes, layout).

![core layout](doc/core_layout.png)

The picture is drawn from the built GDS by `scripts/plot_layout.py` (`make plots`).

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
