pfd overlap, skew and gain at 100 MHz

.param vdd=1.8
.param period=10n edge=100p
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/pfd.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* clocks through 50 ohm
vref ref_source 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
rref ref_source ref 50
vdiv div_source 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
rdiv div_source div 50
vlate late_source 0 pulse(0 {vdd} 1.1n {edge} {edge} {period/2-edge} {period})
rlate late_source late 50

* hold released after two reference cycles
vhold hold_source 0 pwl(0 {vdd} 22n {vdd} {22n+edge} 0)
rhold hold_source hold 50

* in phase
xdut vdd vss ref div hold up upb dn dnb chop chopb refck pfd
cup up 0 50f
cupb upb 0 50f
cdn dn 0 50f
cdnb dnb 0 50f
cchop chop 0 50f
cchopb chopb 0 50f
crefck refck 0 30f

* div 100 ps late, ref from its own source so that each source drives one pfd
vrefgain refgain_source 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
rrefgain refgain_source refgain 50
xgain vdd vss refgain late hold up2 upb2 dn2 dnb2 chop2 chopb2 refck2 pfd
cup2 up2 0 50f
cupb2 upb2 0 50f
cdn2 dn2 0 50f
cdnb2 dnb2 0 50f
cchop2 chop2 0 50f
cchopb2 chopb2 0 50f
crefck2 refck2 0 30f

.save v(vdd) v(up) v(upb) v(dn) v(dnb) v(chop) v(chopb) v(refck) v(up2) v(dn2) v(ref)

.control
set num_threads=1
tran 1p 75n

let half = v(vdd)[0]/2
let start = 60n

* sentinels, a measure that fails leaves its vector at -1
let up_on = -1
let up_off = -1
let dn_on = -1
let dn_off = -1
let up2_on = -1
let up2_off = -1
let dn2_on = -1
let dn2_off = -1
let chop_first = -1
let chop_next = -1
let ref_edge = -1
let refck_edge = -1
let held_peak = -1
let cross_rise = -1
let cross_fall = -1

meas tran up_on when v(up)=$&half rise=1 td=$&start
meas tran up_off when v(up)=$&half fall=1 td=$&start
meas tran dn_on when v(dn)=$&half rise=1 td=$&start
meas tran dn_off when v(dn)=$&half fall=1 td=$&start
meas tran up2_on when v(up2)=$&half rise=1 td=$&start
meas tran up2_off when v(up2)=$&half fall=1 td=$&start
meas tran dn2_on when v(dn2)=$&half rise=1 td=$&start
meas tran dn2_off when v(dn2)=$&half fall=1 td=$&start
meas tran chop_first when v(chop)=$&half rise=1 td=30n
meas tran chop_next when v(chop)=$&half rise=2 td=30n
meas tran ref_edge when v(ref)=$&half rise=1 td=$&start
meas tran refck_edge when v(refck)=$&half rise=1 td=$&start
meas tran held_peak max v(up) from=3n to=21n
meas tran cross_rise find v(up) when v(up)=v(upb) cross=1 td=$&start
meas tran cross_fall find v(up) when v(up)=v(upb) cross=2 td=$&start

let failed = 0
if up_on < 0 or up_off < 0 or dn_on < 0 or dn_off < 0
  let failed = 1
end
if up2_on < 0 or up2_off < 0 or dn2_on < 0 or dn2_off < 0
  let failed = 1
end
if chop_first < 0 or chop_next < 0 or cross_rise < 0 or cross_fall < 0
  let failed = 1
end
if ref_edge < 0 or refck_edge < 0 or held_peak = -1
  let failed = 1
end
if failed > 0
  echo "error: a measure failed"
  quit 1
end

let overlap_up = (up_off - up_on)/1p
let overlap_dn = (dn_off - dn_on)/1p
let skew = overlap_up - overlap_dn
let up_gain = ((up2_off - up2_on) - (dn2_off - dn2_on))/1p
let chop_period = (chop_next - chop_first)/1n
let refck_delay = (refck_edge - ref_edge)/1p

echo "overlap_up_ps = $&overlap_up"
echo "overlap_dn_ps = $&overlap_dn"
echo "skew_ps = $&skew"
echo "up_gain_ps = $&up_gain"
echo "chop_period_ns = $&chop_period"
echo "refck_delay_ps = $&refck_delay"
echo "up_held_peak_v = $&held_peak"
echo "up_cross_rise_v = $&cross_rise"
echo "up_cross_fall_v = $&cross_fall"

if chop_period < 19.5 or chop_period > 20.5
  echo "error: chop does not toggle every reference cycle"
  quit 1
end
if held_peak > half/5
  echo "error: hold does not keep up low"
  quit 1
end
if up_gain < 90 or up_gain > 110
  echo "error: up gain off its 100 ps step"
  quit 1
end
quit 0
.endc

.end
