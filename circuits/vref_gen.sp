* vref_gen: vddq/2 reference for the read slice
.subckt vref_gen vddq vss vref
* 20 uA from vddq at tt
rtop vddq vref {10k*rscale}
rbottom vref vss {10k*rscale}
* absorbs kick from the vref gates of four integrators
cdecouple vref vss {1p*cscale}
cw_vref vref vss {0.15f*wire*cscale}
.ends vref_gen
