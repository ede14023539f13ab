* integrator: degenerated PMOS current-integrating matched filter with hold and dump
.subckt integrator vdd vss dq vref win_b dump half pbias outp outn

* tail halves, 7 uA each at tt
ntaildq taildq pbias vdd vdd pmos_lvt l=40n nfin=2  $ 1:1 with the bias_gen diode, l=40n for output resistance
ntailref tailref pbias vdd vdd pmos_lvt l=40n nfin=2
nwindq sdq win_b taildq vdd pmos_lvt l=20n nfin=2  $ 30 mV drop at 7 uA
nwinref sref win_b tailref vdd pmos_lvt l=20n nfin=2

* input pair, split-source degeneration
ninputdq outn dq sdq vdd pmos_lvt l=30n nfin=2  $ gm/ID 13 at 3.5 uA a fin, lvt because rvt runs out of tail headroom at dq = vref+200 mV
ninputref outp vref sref vdd pmos_lvt l=30n nfin=2
rdegen sdq sref {35k*rscale}  $ 1 + gm R/2 = 2.6, Gm about 36 uS

* integrating capacitance
ncapp outp vdd outp vss nmos_slvt l=20n nfin=56  $ 3.7 fF in inversion, rises at ff and falls at ss against rscale
ncapn outn vdd outn vss nmos_slvt l=20n nfin=56

* dump
ndumpp outp dump vss vss nmos_lvt l=20n nfin=6  $ 0.2 V to under 1 mV in half a UI
ndumpn outn dump vss vss nmos_lvt l=20n nfin=6

* half rate capacitance
nhalfp outp half halfp vss nmos_lvt l=20n nfin=3
nhalfn outn half halfn vss nmos_lvt l=20n nfin=3
ncaphalfp halfp vdd halfp vss nmos_slvt l=20n nfin=70  $ main capacitance plus slicer, wire and drains
ncaphalfn halfn vdd halfn vss nmos_slvt l=20n nfin=70

* idle half rate plates held at 0 V, a floating node leaves the operating point singular
nhalfinvp half_b half vdd vdd pmos_lvt l=20n nfin=1
nhalfinvn half_b half vss vss nmos_lvt l=20n nfin=1
nkeepp halfp half_b vss vss nmos_lvt l=20n nfin=1
nkeepn halfn half_b vss vss nmos_lvt l=20n nfin=1

cw_taildq taildq vss {0.15f*wire*cscale}
cw_tailref tailref vss {0.15f*wire*cscale}
cw_sdq sdq vss {0.15f*wire*cscale}
cw_sref sref vss {0.15f*wire*cscale}
cw_half_b half_b vss {0.15f*wire*cscale}
cw_halfp halfp vss {0.15f*wire*cscale}
cw_halfn halfn vss {0.15f*wire*cscale}
cw_outp outp vss {0.15f*wire*cscale}
cw_outn outn vss {0.15f*wire*cscale}
.ends integrator
