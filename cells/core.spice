.include bias.spice
.include sw.spice
.include out.spice
.include cmfb.spice

.subckt core vdd vss ibias en s0 s1 bgood up upb dn dnb chop chopb vtank vctrlp vctrln sensep sensen
xbias vdd vss ibias en s0 s1 bgood vbn vbnc vbp vrefp vrefn vbrp icm bias
xsw vdd vss up upb dn dnb fp fn dump vbn vbnc sw
xout vdd vss chop chopb fp fn dump vctrlp vctrln vsink vbp vrefp vrefn ibias vbrp out
xcmfb vdd vss en sensep sensen vtank icm vbp vbrp vsink cmfb

.ends core
