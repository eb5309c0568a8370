.subckt doocp vdd vss ref div vtank ibias en sel0 sel1 vctrlp vctrln
xpfd vdd vss ref div hold up upb dn dnb chop chopb refck pfd
xctrl vdd vss refck en bgood sel0 sel1 hold s0 s1 ctrl
xcore vdd vss ibias en s0 s1 bgood up upb dn dnb chop chopb vtank vctrlp vctrln vctrlp vctrln core
xlf vctrlp vctrln vss lf

* estimated wire loads
cwup up vss 15f
cwupb upb vss 15f
cwdn dn vss 15f
cwdnb dnb vss 15f
cwchop chop vss 30f
cwchopb chopb vss 30f
cwp vctrlp vss 100f
cwn vctrln vss 100f
.ends doocp
