.subckt pfd_inv vdd vss in out wn=1 wp=2 l=0.15
Xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* two half-width stacks with the inputs swapped, so a and b see the same load and delay
.subckt pfd_nand2 vdd vss a b out wn=1 wp=1
Xna1 out a mid1 vss sky130_fd_pr__nfet_01v8 w={wn/2} l=0.15 ad={wn*0.145} as={wn*0.145} pd={wn+0.58} ps={wn+0.58}
Xnb1 mid1 b vss vss sky130_fd_pr__nfet_01v8 w={wn/2} l=0.15 ad={wn*0.145} as={wn*0.145} pd={wn+0.58} ps={wn+0.58}
Xnb2 out b mid2 vss sky130_fd_pr__nfet_01v8 w={wn/2} l=0.15 ad={wn*0.145} as={wn*0.145} pd={wn+0.58} ps={wn+0.58}
Xna2 mid2 a vss vss sky130_fd_pr__nfet_01v8 w={wn/2} l=0.15 ad={wn*0.145} as={wn*0.145} pd={wn+0.58} ps={wn+0.58}
Xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* always-on pass gate, matches one inverter delay in the complementary output paths
.subckt pfd_pass vdd vss in out wn=1 wp=1
Xn out vdd in vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp out vss in vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* tspc flip-flop with d tied high
* reset discharges the dynamic node, which then stays low for the rest of the clock-high phase.
* this stops a second pulse when reset ends before the clock falls.
.subckt pfd_flop vdd vss clk reset qb logic s=1
Xp1 charge reset vdd vdd sky130_fd_pr__pfet_01v8 w={s} l=0.15 ad={s*0.29} as={s*0.29} pd={2*(s+0.29)} ps={2*(s+0.29)} $ series precharge, needs only to refill dynamic node in half a period
Xp2 dynamic clk charge vdd sky130_fd_pr__pfet_01v8 w={s} l=0.15 ad={s*0.29} as={s*0.29} pd={2*(s+0.29)} ps={2*(s+0.29)} $ same as p1
Xn1 dynamic reset vss vss sky130_fd_pr__nfet_01v8 w={s} l=0.15 ad={s*0.29} as={s*0.29} pd={2*(s+0.29)} ps={2*(s+0.29)} $ fast discharge, in the reset loop
Xp3 qb dynamic vdd vdd sky130_fd_pr__pfet_01v8 w={3*s} l=0.15 ad={3*s*0.29} as={3*s*0.29} pd={2*(3*s+0.29)} ps={2*(3*s+0.29)} $ restores qb in the reset loop, three inverter loads
Xn2 qb clk evaluate vss sky130_fd_pr__nfet_01v8 w={2*s} l=0.15 ad={2*s*0.29} as={2*s*0.29} pd={2*(2*s+0.29)} ps={2*(2*s+0.29)} $ series pair, fast clock-to-q
Xn3 evaluate dynamic vss vss sky130_fd_pr__nfet_01v8 w={2*s} l=0.15 ad={2*s*0.29} as={2*s*0.29} pd={2*(2*s+0.29)} ps={2*(2*s+0.29)} $ same as n2
Xlogic vdd vss qb logic pfd_inv wn={0.84*s} wp={1.68*s} $ drives the reset nand, keeps its miller kick off the output path
.ends

* tspc divide by two, the last stage output fed back as d
* reset holds the first stage low, the second high and qb low, so the first edge after reset
* always raises qb. all three are static, because a floating qb let an operating point park
* chop and chopb both high, with every chopper switch off.
.subckt pfd_toggle vdd vss clk reset qb
Xrb vdd vss reset resetb pfd_inv wn=0.42 wp=0.84 $ minimum, static
Xp5 second resetb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as p3, n2 is off in reset
Xn6 qb reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, p4 is off in reset
Xp0 feed reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ opens the precharge stack in reset, so xn0 does not fight it
Xn0 first reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static reset
Xp1 charge qb feed vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light first stage, one event a cycle
Xp2 first clk charge vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as p1
Xn1 first qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, discharges first stage
Xp3 second clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ precharge while clock is low
Xn2 second first middle vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series evaluate pair
Xn3 middle clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as n2
Xp4 qb second vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ drives feedback and output buffer
Xn4 qb clk last vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ series pair, same strength as p4
Xn5 last second vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ same as n4
.ends

* complementary outputs for an nmos steering pair
* the pass gate stands in for the first inverter of the true path to align the two outputs.
* keep every stage fast because a slow tail makes the pulse width depend on the time since the
* last edge, which shows up as a gain error near zero phase.
.subckt pfd_driver vdd vss inb out outb s=1
Xt vdd vss inb true1 pfd_inv wn={1.2*s} wp={2.4*s} $ light load on the flop output node
Xa vdd vss true1 true2 pfd_inv wn={2.5*s} wp={5*s} $ fanout near two
Xb vdd vss true2 out pfd_inv wn={4*s} wp={12*s} $ 50 fF load, fast rise lifts the crossing above mid-supply
Xp vdd vss inb comp1 pfd_pass wn={0.6*s} wp={3.4*s} $ delay of xt into the same load
Xc vdd vss comp1 comp2 pfd_inv wn={2.5*s} wp={5*s} $ same as xa
Xd vdd vss comp2 outb pfd_inv wn={4*s} wp={12*s} $ same as xb
.ends

.subckt pfd vdd vss ref div hold up upb dn dnb chop chopb refck

* input inverters, identical for ref and div
Xrefin vdd vss ref ref_inv pfd_inv wn=8 wp=16 $ 19 times minimum area, for threshold and delay matching
Xdivin vdd vss div div_inv pfd_inv wn=8 wp=16 $ same as xrefin

* flip-flop clocks
Xrefclk vdd vss ref_inv ref_clock pfd_inv wn=4 wp=8 $ drives one flop clock, four times the base inverter for delay matching
Xdivclk vdd vss div_inv div_clock pfd_inv wn=4 wp=8 $ same as xrefclk

* flip-flops and reset
Xupflop vdd vss ref_clock reset up_qb up_logic pfd_flop s=4 $ four times the base flop, halves the up and down delay mismatch
Xdnflop vdd vss div_clock reset dn_qb dn_logic pfd_flop s=4 $ same as xupflop
Xboth vdd vss up_logic dn_logic both_b pfd_nand2 wn=3.36 wp=3.36 $ its delay is part of the overlap, scaled with the flops
Xholdb vdd vss hold hold_b pfd_inv wn=0.42 wp=0.84 $ minimum, static input
Xreset vdd vss both_b hold_b reset pfd_nand2 wn=6 wp=6 $ drives both flop resets, four gates of the scaled flops

* up and dn outputs
Xupout vdd vss up_qb up upb pfd_driver s=2 $ twice the base driver, for delay matching
Xdnout vdd vss dn_qb dn dnb pfd_driver s=2 $ same as xupout

* branch for the control clock and chopping, isolated from the flop clocks
Xrefbranch vdd vss ref_inv ref_copy pfd_inv wn=0.42 wp=0.84 $ minimum, keeps branch load off the flop clock
Xdivbranch vdd vss div_inv div_copy pfd_inv wn=0.42 wp=0.84 $ same as xrefbranch

* refck buffer
Xrefck1 vdd vss ref_copy refck_b pfd_inv wn=0.42 wp=0.84 $ minimum
Xrefck2 vdd vss refck_b refck pfd_inv wn=1 wp=2 $ 30 fF of clock pins
Xdivck1 vdd vss div_copy divck_b pfd_inv wn=0.42 wp=0.84 $ dummy, same as xrefck1
Xdivck2 vdd vss divck_b divck pfd_inv wn=1 wp=2 $ dummy, same as xrefck2
Xdivckn vss divck vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gate load, 30 fF with xdivckp
Xdivckp vdd divck vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xdivckn

* chopping phases on the falling edge of ref, parked while hold is high
Xchopclk vdd vss ref_copy chop_clock pfd_inv wn=0.84 wp=1.68 $ sharp toggle clock
Xdivchopclk vdd vss div_copy div_chop_clock pfd_inv wn=0.84 wp=1.68 $ dummy, same as xchopclk
Xtoggle vdd vss chop_clock hold toggle_qb pfd_toggle
Xdivtoggle vdd vss div_chop_clock hold div_toggle_qb pfd_toggle $ dummy, same load as xtoggle
Xchopout vdd vss toggle_qb chop chopb pfd_driver

.ends
