* Ovelta CDAC
* 2 x 32 units of cap_cmim 4.4 x 4.4 um (29.7 fF, sigma 0.23%): the unit is
* set by mismatch, not by kT/C. Top plates (Metal3, the quieter plate) face
* the comparator; each unit is its own instance so that it draws its own
* mismatch.
.subckt ovelta_cdac tp tn bp5 bp4 bp3 bp2 bp1 bp0 bn5 bn4 bn3 bn2 bn1 bn0 vss

* P side
* group 5, 16 unit(s)
XUp00 tp bp5 cap_cmim w=4.4u l=4.4u
XUp01 tp bp5 cap_cmim w=4.4u l=4.4u
XUp02 tp bp5 cap_cmim w=4.4u l=4.4u
XUp03 tp bp5 cap_cmim w=4.4u l=4.4u
XUp04 tp bp5 cap_cmim w=4.4u l=4.4u
XUp05 tp bp5 cap_cmim w=4.4u l=4.4u
XUp06 tp bp5 cap_cmim w=4.4u l=4.4u
XUp07 tp bp5 cap_cmim w=4.4u l=4.4u
XUp08 tp bp5 cap_cmim w=4.4u l=4.4u
XUp09 tp bp5 cap_cmim w=4.4u l=4.4u
XUp10 tp bp5 cap_cmim w=4.4u l=4.4u
XUp11 tp bp5 cap_cmim w=4.4u l=4.4u
XUp12 tp bp5 cap_cmim w=4.4u l=4.4u
XUp13 tp bp5 cap_cmim w=4.4u l=4.4u
XUp14 tp bp5 cap_cmim w=4.4u l=4.4u
XUp15 tp bp5 cap_cmim w=4.4u l=4.4u
* group 4, 8 unit(s)
XUp16 tp bp4 cap_cmim w=4.4u l=4.4u
XUp17 tp bp4 cap_cmim w=4.4u l=4.4u
XUp18 tp bp4 cap_cmim w=4.4u l=4.4u
XUp19 tp bp4 cap_cmim w=4.4u l=4.4u
XUp20 tp bp4 cap_cmim w=4.4u l=4.4u
XUp21 tp bp4 cap_cmim w=4.4u l=4.4u
XUp22 tp bp4 cap_cmim w=4.4u l=4.4u
XUp23 tp bp4 cap_cmim w=4.4u l=4.4u
* group 3, 4 unit(s)
XUp24 tp bp3 cap_cmim w=4.4u l=4.4u
XUp25 tp bp3 cap_cmim w=4.4u l=4.4u
XUp26 tp bp3 cap_cmim w=4.4u l=4.4u
XUp27 tp bp3 cap_cmim w=4.4u l=4.4u
* group 2, 2 unit(s)
XUp28 tp bp2 cap_cmim w=4.4u l=4.4u
XUp29 tp bp2 cap_cmim w=4.4u l=4.4u
* group 1, 1 unit(s)
XUp30 tp bp1 cap_cmim w=4.4u l=4.4u
* group 0, 1 unit(s)
XUp31 tp bp0 cap_cmim w=4.4u l=4.4u

* N side
* group 5, 16 unit(s)
XUn00 tn bn5 cap_cmim w=4.4u l=4.4u
XUn01 tn bn5 cap_cmim w=4.4u l=4.4u
XUn02 tn bn5 cap_cmim w=4.4u l=4.4u
XUn03 tn bn5 cap_cmim w=4.4u l=4.4u
XUn04 tn bn5 cap_cmim w=4.4u l=4.4u
XUn05 tn bn5 cap_cmim w=4.4u l=4.4u
XUn06 tn bn5 cap_cmim w=4.4u l=4.4u
XUn07 tn bn5 cap_cmim w=4.4u l=4.4u
XUn08 tn bn5 cap_cmim w=4.4u l=4.4u
XUn09 tn bn5 cap_cmim w=4.4u l=4.4u
XUn10 tn bn5 cap_cmim w=4.4u l=4.4u
XUn11 tn bn5 cap_cmim w=4.4u l=4.4u
XUn12 tn bn5 cap_cmim w=4.4u l=4.4u
XUn13 tn bn5 cap_cmim w=4.4u l=4.4u
XUn14 tn bn5 cap_cmim w=4.4u l=4.4u
XUn15 tn bn5 cap_cmim w=4.4u l=4.4u
* group 4, 8 unit(s)
XUn16 tn bn4 cap_cmim w=4.4u l=4.4u
XUn17 tn bn4 cap_cmim w=4.4u l=4.4u
XUn18 tn bn4 cap_cmim w=4.4u l=4.4u
XUn19 tn bn4 cap_cmim w=4.4u l=4.4u
XUn20 tn bn4 cap_cmim w=4.4u l=4.4u
XUn21 tn bn4 cap_cmim w=4.4u l=4.4u
XUn22 tn bn4 cap_cmim w=4.4u l=4.4u
XUn23 tn bn4 cap_cmim w=4.4u l=4.4u
* group 3, 4 unit(s)
XUn24 tn bn3 cap_cmim w=4.4u l=4.4u
XUn25 tn bn3 cap_cmim w=4.4u l=4.4u
XUn26 tn bn3 cap_cmim w=4.4u l=4.4u
XUn27 tn bn3 cap_cmim w=4.4u l=4.4u
* group 2, 2 unit(s)
XUn28 tn bn2 cap_cmim w=4.4u l=4.4u
XUn29 tn bn2 cap_cmim w=4.4u l=4.4u
* group 1, 1 unit(s)
XUn30 tn bn1 cap_cmim w=4.4u l=4.4u
* group 0, 1 unit(s)
XUn31 tn bn0 cap_cmim w=4.4u l=4.4u

* top-plate routing over the array, about 0.5 Cu a side
XWTP tp vss cparasitic c=15f
XWTN tn vss cparasitic c=15f
.ends ovelta_cdac
