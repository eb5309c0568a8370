* the core as simulated on the schematic, with the wire loads that the extraction of the drawn
* core at revision 5b7e4f5 gives its nets (total capacitance of each net, to ground), before
* the out block's paired nets were balanced. core.spice is the drawn top cell.
.include bias.spice
.include sw.spice
.include out.spice
.include cmfb.spice

.subckt core vdd vss ibias en s0 s1 bgood up upb dn dnb chop chopb vtank vctrlp vctrln sensep sensen
xbias vdd vss ibias en s0 s1 bgood vbn vbnc vbp vrefp vrefn vbrp icm bias
xsw vdd vss up upb dn dnb fp fn dump vbn vbnc sw
xout vdd vss chop chopb fp fn dump vctrlp vctrln vsink vbp vrefp vrefn ibias vbrp out
xcmfb vdd vss en sensep sensen vtank icm vbp vbrp vsink cmfb

* wire loads from the extracted core
cwfp fp vss 250f
cwfn fn vss 253f
cwdump dump vss 653f
cwsink vsink vss 187f
cwbn vbn vss 219f
cwbnc vbnc vss 130f
cwbp vbp vss 929f
cwrefp vrefp vss 110f
cwrefn vrefn vss 135f
cwbrp vbrp vss 264f
cwcm icm vss 174f
cwibias ibias vss 162f
cwen en vss 113f
cwctrlp vctrlp vss 243f
cwctrln vctrln vss 236f
cwchop chop vss 32f
cwchopb chopb vss 26f
.ends core
