Ovelta cdac: group capacitances of one mismatch draw
* Each bottom-plate group in turn gets 1 V ac with every other plate and both
* top nodes at ac ground; the top-node current gives the group's capacitance.

VTP tp 0 0
VTN tn 0 0
VP5 bp5 0 0
VP4 bp4 0 0
VP3 bp3 0 0
VP2 bp2 0 0
VP1 bp1 0 0
VP0 bp0 0 0
VN5 bn5 0 0
VN4 bn4 0 0
VN3 bn3 0 0
VN2 bn2 0 0
VN1 bn1 0 0
VN0 bn0 0 0
XDAC tp tn bp5 bp4 bp3 bp2 bp1 bp0 bn5 bn4 bn3 bn2 bn1 bn0 0 ovelta_cdac

.control
set num_threads=1
let unit_ff = 1.5*4.4*4.4 + 0.04*4*4.4
let units = vector(6)
let units[5] = 16
let units[4] = 8
let units[3] = 4
let units[2] = 2
let units[1] = 1
let units[0] = 1
set ff = _ff
set pct = _pct
foreach side p n
  foreach g 5 4 3 2 1 0
    alter v$side$g acmag = 1
    ac lin 1 1meg 1meg
    let c_ff = abs(i(vt$side))/(2*pi*1e6)*1e15
    let dev_pct = (c_ff/(units[$g]*unit_ff) - 1)*100
    echo "c_$side$g$ff = $&c_ff"
    echo "dev_$side$g$pct = $&dev_pct"
    alter v$side$g acmag = 0
    destroy
  end
end
.endc
.end
