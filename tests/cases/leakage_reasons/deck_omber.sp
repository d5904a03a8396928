* omber leakage case__inv_1 ss 1.4 V, 1.6 V
*@ OMBER_LEAK keys=grid,sample,supply,temp,state values=i_vpwr,i_vpb,i_vgnd,i_vnb,v_Y,i_A
*@ OMBER_GMIN keys=grid,sample,supply,temp,state values=i_vpwr,i_vpb,i_vgnd,i_vnb,v_Y,i_A
*@ OMBER_LEAK grid=0 sample=0 supply=1.4 temp=-40,100 state=A,!A
*@ OMBER_GMIN grid=0 sample=0 supply=1.4 temp=-40,100 state=A,!A
*@ OMBER_LEAK grid=0 sample=0 supply=1.6 temp=-40,100 state=A,!A
*@ OMBER_GMIN grid=0 sample=0 supply=1.6 temp=-40,100 state=A,!A
.param mc_mm_switch=0 mc_pr_switch=0
.include "/kit/libs.tech/ngspice/corners/leak.spice"
.include "../../netlist/hd/plain/case__inv_1.spice"
.param supply=1.4
X1 A VGND VNB VPB VPWR Y case__inv_1
.control
set num_threads=1
set noaskquit
* supply 1.4 V
set supply = 1.4
alterparam supply=1.4
foreach temperature -40 100
reset
op
echo "OMBER_LEAK 0 0 $supply $temperature A $&i(VVPWR) $&i(VVPB) $&i(VVGND) $&i(VVNB) $&v(Y) $&i(VA)"
destroy all
end
* supply 1.6 V
set supply = 1.6
alterparam supply=1.6
foreach temperature -40 100
reset
op
echo "OMBER_LEAK 0 0 $supply $temperature !A $&i(VVPWR) $&i(VVPB) $&i(VVGND) $&i(VVNB) $&v(Y) $&i(VA)"
destroy all
end
quit
.endc
.end
