* Ovelta copy bench circuit, read in by benches/copy.sp and
* benches/copy_parts.sp
* Sampler, drivers, CDAC, FIR, OTA and bias with their own buffered controls,
* driven by bench edges through kit inverters. Each cycle samples
* x = 0.5 LSB + r and converts the mid-scale code 16 with the residue switch
* on, so the top nodes hold r; the copy writes delta = 8 r on C1 and C2a, and
* the held value is read just before the next sampling edge. 8 r is the delta
* that the taps are sized for: C_F is drawn 4.8% below C_dac/8, so that the
* OTA's finite gain and settling bring the copy back to 8 r between the
* corners (ovelta_fir).
* tper is the cycle and tclk the clock rise that ends the copy; long = 0
* gives the normal run's residues (copy.sp), long = 1 the long-cycle run's
* (copy_parts.sp).

.param tper=1u tclk=750n long=0
.options reltol=1e-4 chgtol=1e-15 rshunt=1e12
.param lsb=62.5m

* supplies and reference
VDDA vdda 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vrefl 50
LREF vrefl vref 1n
XCREF vref 0 cap_cmim w=36.5u l=36.5u

* inputs x = 0.5 LSB + r of each cycle, stepped during the track phase; the
* param long selects the second run's sequence
.param x0={0.5*lsb}
VINP inps 0 PWL(0 {0.5+x0/2}
+ {0*tper+tclk+50n} {0.5+(x0+((1-long)*(0)+long*(0)))/2} {0*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(+0.5*lsb)+long*(+0.5*lsb)))/2}
+ {1*tper+tclk+50n} {0.5+(x0+((1-long)*(+0.5*lsb)+long*(+0.5*lsb)))/2} {1*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(-0.5*lsb)+long*(-0.5*lsb)))/2}
+ {2*tper+tclk+50n} {0.5+(x0+((1-long)*(-0.5*lsb)+long*(-0.5*lsb)))/2} {2*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(+0.25*lsb)+long*(+0.5*lsb)))/2}
+ {3*tper+tclk+50n} {0.5+(x0+((1-long)*(+0.25*lsb)+long*(+0.5*lsb)))/2} {3*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(-0.25*lsb)+long*(-0.5*lsb)))/2}
+ {4*tper+tclk+50n} {0.5+(x0+((1-long)*(-0.25*lsb)+long*(-0.5*lsb)))/2} {4*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(+0.5*lsb)+long*(+0.25*lsb)))/2}
+ {5*tper+tclk+50n} {0.5+(x0+((1-long)*(+0.5*lsb)+long*(+0.25*lsb)))/2} {5*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(-0.5*lsb)+long*(-0.25*lsb)))/2}
+ {6*tper+tclk+50n} {0.5+(x0+((1-long)*(-0.5*lsb)+long*(-0.25*lsb)))/2} {6*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(+0.25*lsb)+long*(+0.5*lsb)))/2}
+ {7*tper+tclk+50n} {0.5+(x0+((1-long)*(+0.25*lsb)+long*(+0.5*lsb)))/2} {7*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(-0.25*lsb)+long*(-0.5*lsb)))/2}
+ {8*tper+tclk+50n} {0.5+(x0+((1-long)*(-0.25*lsb)+long*(-0.5*lsb)))/2} {8*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(+0.25*lsb)+long*(+(0.5*lsb+12m))))/2}
+ {9*tper+tclk+50n} {0.5+(x0+((1-long)*(+0.25*lsb)+long*(+(0.5*lsb+12m))))/2} {9*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(-0.25*lsb)+long*(-(0.5*lsb+12m))))/2}
+ {10*tper+tclk+50n} {0.5+(x0+((1-long)*(-0.25*lsb)+long*(-(0.5*lsb+12m))))/2} {10*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(+0.5*lsb)+long*(0)))/2}
+ {11*tper+tclk+50n} {0.5+(x0+((1-long)*(+0.5*lsb)+long*(0)))/2} {11*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(-0.5*lsb)+long*(0)))/2}
+ {12*tper+tclk+50n} {0.5+(x0+((1-long)*(-0.5*lsb)+long*(0)))/2} {12*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(+(0.5*lsb+12m))+long*(0)))/2}
+ {13*tper+tclk+50n} {0.5+(x0+((1-long)*(+(0.5*lsb+12m))+long*(0)))/2} {13*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(-(0.5*lsb+12m))+long*(0)))/2}
+ {14*tper+tclk+50n} {0.5+(x0+((1-long)*(-(0.5*lsb+12m))+long*(0)))/2} {14*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(-0.25*lsb)+long*(0)))/2}
+ {15*tper+tclk+50n} {0.5+(x0+((1-long)*(-0.25*lsb)+long*(0)))/2} {15*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(+0.25*lsb)+long*(0)))/2}
+ {16*tper+tclk+50n} {0.5+(x0+((1-long)*(+0.25*lsb)+long*(0)))/2} {16*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(-0.5*lsb)+long*(0)))/2}
+ {17*tper+tclk+50n} {0.5+(x0+((1-long)*(-0.5*lsb)+long*(0)))/2} {17*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(+0.5*lsb)+long*(0)))/2}
+ {18*tper+tclk+50n} {0.5+(x0+((1-long)*(+0.5*lsb)+long*(0)))/2} {18*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(-(0.5*lsb+12m))+long*(0)))/2}
+ {19*tper+tclk+50n} {0.5+(x0+((1-long)*(-(0.5*lsb+12m))+long*(0)))/2} {19*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(+(0.5*lsb+12m))+long*(0)))/2})
VINN inns 0 PWL(0 {0.5-x0/2}
+ {0*tper+tclk+50n} {0.5-(x0+((1-long)*(0)+long*(0)))/2} {0*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(+0.5*lsb)+long*(+0.5*lsb)))/2}
+ {1*tper+tclk+50n} {0.5-(x0+((1-long)*(+0.5*lsb)+long*(+0.5*lsb)))/2} {1*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(-0.5*lsb)+long*(-0.5*lsb)))/2}
+ {2*tper+tclk+50n} {0.5-(x0+((1-long)*(-0.5*lsb)+long*(-0.5*lsb)))/2} {2*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(+0.25*lsb)+long*(+0.5*lsb)))/2}
+ {3*tper+tclk+50n} {0.5-(x0+((1-long)*(+0.25*lsb)+long*(+0.5*lsb)))/2} {3*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(-0.25*lsb)+long*(-0.5*lsb)))/2}
+ {4*tper+tclk+50n} {0.5-(x0+((1-long)*(-0.25*lsb)+long*(-0.5*lsb)))/2} {4*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(+0.5*lsb)+long*(+0.25*lsb)))/2}
+ {5*tper+tclk+50n} {0.5-(x0+((1-long)*(+0.5*lsb)+long*(+0.25*lsb)))/2} {5*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(-0.5*lsb)+long*(-0.25*lsb)))/2}
+ {6*tper+tclk+50n} {0.5-(x0+((1-long)*(-0.5*lsb)+long*(-0.25*lsb)))/2} {6*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(+0.25*lsb)+long*(+0.5*lsb)))/2}
+ {7*tper+tclk+50n} {0.5-(x0+((1-long)*(+0.25*lsb)+long*(+0.5*lsb)))/2} {7*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(-0.25*lsb)+long*(-0.5*lsb)))/2}
+ {8*tper+tclk+50n} {0.5-(x0+((1-long)*(-0.25*lsb)+long*(-0.5*lsb)))/2} {8*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(+0.25*lsb)+long*(+(0.5*lsb+12m))))/2}
+ {9*tper+tclk+50n} {0.5-(x0+((1-long)*(+0.25*lsb)+long*(+(0.5*lsb+12m))))/2} {9*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(-0.25*lsb)+long*(-(0.5*lsb+12m))))/2}
+ {10*tper+tclk+50n} {0.5-(x0+((1-long)*(-0.25*lsb)+long*(-(0.5*lsb+12m))))/2} {10*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(+0.5*lsb)+long*(0)))/2}
+ {11*tper+tclk+50n} {0.5-(x0+((1-long)*(+0.5*lsb)+long*(0)))/2} {11*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(-0.5*lsb)+long*(0)))/2}
+ {12*tper+tclk+50n} {0.5-(x0+((1-long)*(-0.5*lsb)+long*(0)))/2} {12*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(+(0.5*lsb+12m))+long*(0)))/2}
+ {13*tper+tclk+50n} {0.5-(x0+((1-long)*(+(0.5*lsb+12m))+long*(0)))/2} {13*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(-(0.5*lsb+12m))+long*(0)))/2}
+ {14*tper+tclk+50n} {0.5-(x0+((1-long)*(-(0.5*lsb+12m))+long*(0)))/2} {14*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(-0.25*lsb)+long*(0)))/2}
+ {15*tper+tclk+50n} {0.5-(x0+((1-long)*(-0.25*lsb)+long*(0)))/2} {15*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(+0.25*lsb)+long*(0)))/2}
+ {16*tper+tclk+50n} {0.5-(x0+((1-long)*(+0.25*lsb)+long*(0)))/2} {16*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(-0.5*lsb)+long*(0)))/2}
+ {17*tper+tclk+50n} {0.5-(x0+((1-long)*(-0.5*lsb)+long*(0)))/2} {17*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(+0.5*lsb)+long*(0)))/2}
+ {18*tper+tclk+50n} {0.5-(x0+((1-long)*(+0.5*lsb)+long*(0)))/2} {18*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(-(0.5*lsb+12m))+long*(0)))/2}
+ {19*tper+tclk+50n} {0.5-(x0+((1-long)*(-(0.5*lsb+12m))+long*(0)))/2} {19*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(+(0.5*lsb+12m))+long*(0)))/2})
RINP inps inp 200
RINN inns inn 200

* controls, inverted here and once more by a kit inverter each
* (sampling edge at 0 of each cycle; the write switches close at 30 ns, about
* where the logic closes them at the first comparator rise, and hold C1 and
* C2a on the OTA outputs at their reset level through the conversion; end
* of conversion at 300 ns, where the reset opens; top switch closed at
* 302 ns; at the clock rise tclk the write switches open, the reset and the
* gates close, ordered by the cells)
VTS tsb 0 PULSE({vdd} 0 302n 100p 100p {tper-302n} {tper})
XTS ts tsb vdda 0 sg13g2_inv_1
VTRK trkb 0 PULSE({vdd} 0 {tclk} 100p 100p {tper-tclk+20n} {tper})
XTRK trk trkb vdda 0 sg13g2_inv_1
VCONV convb 0 PULSE({vdd} 0 22n 100p 100p {tclk-22n} {tper})
XCONV conv convb vdda 0 sg13g2_inv_1
VWR wrb 0 PULSE({vdd} 0 30n 100p 100p {tclk-30n} {tper})
XWR wr wrb vdda 0 sg13g2_inv_1
VRSTP rstp 0 PULSE(0 {vdd} 300n 100p 100p {tclk-300n} {tper})
XRST rst rstp vdda 0 sg13g2_inv_1
XSUM off vdda vdda 0 sg13g2_inv_1

* code 16 with the residue switch: P 100001, N 011111 (commands active low)
Xsmp inp inn bp5 bp4 bp3 bp2 bp1 bp0 bn5 bn4 bn3 bn2 bn1 bn0 trk son vdda 0 ovelta_sampler
Xdrv bp5 bp4 bp3 bp2 bp1 bp0 bn5 bn4 bn3 bn2 bn1 bn0
+ 0 vdda vdda vdda vdda 0 vdda 0 0 0 0 0 conv vref vdda 0 ovelta_drv
Xdac tp tn bp5 bp4 bp3 bp2 bp1 bp0 bn5 bn4 bn3 bn2 bn1 bn0 0 ovelta_cdac
Xfir tp tn vgp vgn outp outn ts rst off off off wr wr off son sdone vdda 0 ovelta_fir
Xota vgp vgn outp outn rst vcm ibn vdda 0 ovelta_ota
Xbias ibn vcm vdda 0 ovelta_bias
* the comparator's input load on the top nodes
Xcmp tp tn off cmpp cmpn valid validb vdda 0 ovelta_comp
