* Ovelta converter top
* The logic runs as RTL through d_cosim (build/rtl/ovelta_ctrl.so, made by
* make rtl). Bridge delays and edges stand for the routed logic at the slow
* corner: 0.1 ns input threshold, 0.8 ns register and decode, 0.3 ns edges.
* vddd is the logic supply that the bridges stand for; the logic power is
* left to the flow's estimate.
.subckt ovelta inp inn vref clk rst_n dout4 dout3 dout2 dout1 dout0 dvalid vdda vddd vss

* sampling, CDAC and its drivers
Xsmp inp inn bp5 bp4 bp3 bp2 bp1 bp0 bn5 bn4 bn3 bn2 bn1 bn0 trk son vdda vss ovelta_sampler
Xdrv bp5 bp4 bp3 bp2 bp1 bp0 bn5 bn4 bn3 bn2 bn1 bn0
+ dpb5 dpb4 dpb3 dpb2 dpb1 dpb0 dnb5 dnb4 dnb3 dnb2 dnb1 dnb0 conv vref vdda vss ovelta_drv
Xdac tp tn bp5 bp4 bp3 bp2 bp1 bp0 bn5 bn4 bn3 bn2 bn1 bn0 vss ovelta_cdac

* comparator and its asynchronous clock
Xcmp tp tn clkc cmpp cmpn valid validb vdda vss ovelta_comp
Xclk en validb clkc ibn vdda vss ovelta_sarclk

* residue copy and FIR taps
Xota vgp vgn outp outn rst vcm ibn vdda vss ovelta_ota
Xfir tp tn vgp vgn outp outn ts rst s1 s2a s2b w1 w2a w2b son sdone vdda vss ovelta_fir
Xbias ibn vcm vdda vss ovelta_bias

* VREF decoupling, 2 pF MIM
XCREF vref vss cap_cmim w=36.5u l=36.5u

* logic inputs
* sdone, the FIR cell's sum handshake, times the sum in place of a comparator
* firing.
Ain [clk rst_n cmpp cmpn valid sdone] [lclk lrstn lcmpp lcmpn lvalid lsdone] ovelta_logic_in
.model ovelta_logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1n fall_delay=0.1n

* control logic, one input and one output vector
Actl [lclk lrstn lcmpp lcmpn lvalid lsdone]
+ [ltrk lconv ldpb5 ldpb4 ldpb3 ldpb2 ldpb1 ldpb0 ldnb5 ldnb4 ldnb3 ldnb2 ldnb1 ldnb0
+ len lts lrst ls1 ls2a ls2b lw1 lw2a lw2b ld4 ld3 ld2 ld1 ld0 ldvalid] ovelta_ctrl
.model ovelta_ctrl d_cosim simulation="$ROOT/build/rtl/ovelta_ctrl.so" delay=0.8n

* logic outputs to the analog blocks and to the output pins
* The plate commands dpbK/dnbK (active low) drive the driver switches' gates.
Aout [ltrk lconv ldpb5 ldpb4 ldpb3 ldpb2 ldpb1 ldpb0 ldnb5 ldnb4 ldnb3 ldnb2 ldnb1 ldnb0
+ len lts lrst ls1 ls2a ls2b lw1 lw2a lw2b ld4 ld3 ld2 ld1 ld0 ldvalid]
+ [trk conv dpb5 dpb4 dpb3 dpb2 dpb1 dpb0 dnb5 dnb4 dnb3 dnb2 dnb1 dnb0
+ en ts rst s1 s2a s2b w1 w2a w2b dout4 dout3 dout2 dout1 dout0 dvalid] ovelta_logic_out
.model ovelta_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.3n t_fall=0.3n input_load=1f
.ends ovelta
