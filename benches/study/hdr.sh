#!/bin/sh
# usage: hdr.sh corner  -> prints the model header of a corner (tt, slow, ff108, fast)
L=/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models
case $1 in
 tt) m=tt; r=typ; t=27; v=1.2;;
 slow) m=ss; r=wcs; t=0; v=1.08;;
 fast) m=ff; r=bcs; t=85; v=1.32;;
 ff108) m=ff; r=bcs; t=85; v=1.08;;
esac
cat <<EOT
* corner $1
.lib $L/cornerMOSlv.lib mos_$m
.lib $L/cornerCAP.lib cap_$r
.lib $L/cornerRES.lib res_$r
.option method=gear reltol=1e-4 chgtol=1e-15
.temp $t
.param vdd=$v vref=1.0
EOT
