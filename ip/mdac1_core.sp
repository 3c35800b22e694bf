* stage-1 MDAC core

.subckt mdac1_core bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bpd bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bnd outp outn vcmi vcm phs phsb phse phseb pha phab ibias vdd vss

* capacitor arrays
* The positive array's top plate drives the OTA's inverting input and its Cf returns outp,
* so in pha outp - outn = 8 (vinp - vinn) - (n - 8) Vref - r Vref/4 with negative feedback.
xcdp topp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bpd outp vss cdac1
xcdn topn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bnd outn vss cdac1

* amplifier
* The rsil links in the summing nodes are where ota_loop opens the differential loop.
xlinkp topp sump vss rsil w=1u l=2u
xlinkn topn sumn vss rsil w=1u l=2u
xota sumn sump outp outn vcm phs phsb pha phab ibias vdd vss ota

* summing-node reset
* Cf stays across top plate and output in every phase. In phs the top plates sit at vcmi
* and the outputs at vcm, which resets Cf, and phse opens the top plates first, so only
* the top-plate switches' charge reaches the held signal and it is common mode.
* 8 um, which gives the top plates about 0.7 ns of lag at typical
xsrp topp phse vcmi vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u
xsrn topn phse vcmi vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u

* output reset
* 2 um NMOS and 4 um PMOS equalise the outputs in a few ns, the OTA holds them at vcm
xsoen outp phs outn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsoep outp phsb outn vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads
xwsp sump vss cparasitic c=5f
xwsn sumn vss cparasitic c=5f
xwop outp vss cparasitic c=20f
xwon outn vss cparasitic c=20f
.ends mdac1_core
