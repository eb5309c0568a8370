.subckt doocp vdd vss ref div vtank ibias en sel0 sel1 vctrlp vctrln
xpfd vdd vss ref div hold up upb dn dnb chop chopb refck pfd
xctrl vdd vss refck en bgood sel0 sel1 hold s0 s1 ctrl
xbias vdd vss ibias en s0 s1 bgood vbn vbnc vbp vrefp vrefn vbrp icm bias
xsw vdd vss up upb dn dnb fp fn dump vbn vbnc sw
xout vdd vss chop chopb fp fn dump vctrlp vctrln vsink vbp vrefp vrefn ibias vbrp out
xcmfb vdd vss en vctrlp vctrln vtank icm vsink cmfb
xlf vctrlp vctrln vss lf

* estimated wire loads
cwup up vss 15f
cwupb upb vss 15f
cwdn dn vss 15f
cwdnb dnb vss 15f
cwchop chop vss 30f
cwchopb chopb vss 30f
cwfp fp vss 40f
cwfn fn vss 40f
cwdump dump vss 40f
cwsink vsink vss 50f
cwp vctrlp vss 100f
cwn vctrln vss 100f
cwbias vbn vss 50f
.ends doocp
