* mim plate held only by an off transmission gate, ss at -40 C
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.temp -40
vsup vdd 0 1.08
vcm vcm 0 0.6
xsn plate 0 vcm 0 sg13_lv_nmos w=6.4u l=0.13u ng=2
xsp plate vdd vcm vdd sg13_lv_pmos w=6.4u l=0.13u ng=2
xc plate 0 cap_cmim w=4u l=4u m=4
.control
set num_threads=1
op
print v(plate)
quit
.endc
.end
