.subckt pfd ref fb up dn upb dnb ref_late fb_late vdd vss

* input inverters
Ni_refn refn ref vss vss nmos_rvt l=20n nfin=2
Ni_refp refn ref vdd vdd pmos_rvt l=20n nfin=2
Ni_fbn fbn fb vss vss nmos_rvt l=20n nfin=2
Ni_fbp fbn fb vdd vdd pmos_rvt l=20n nfin=2

* reference side
Ng_ref_inn0 g_ref_in_s0 upn vss vss nmos_rvt l=20n nfin=2
Ng_ref_inn1 ref_set refn g_ref_in_s0 vss nmos_rvt l=20n nfin=2
Ng_ref_inp0 ref_set refn vdd vdd pmos_rvt l=20n nfin=2
Ng_ref_inp1 ref_set upn vdd vdd pmos_rvt l=20n nfin=2
Ng_ref_an0 g_ref_a_s0 ref_hold vss vss nmos_rvt l=20n nfin=2
Ng_ref_an1 ref_arm ref_set g_ref_a_s0 vss nmos_rvt l=20n nfin=2
Ng_ref_ap0 ref_arm ref_set vdd vdd pmos_rvt l=20n nfin=2
Ng_ref_ap1 ref_arm ref_hold vdd vdd pmos_rvt l=20n nfin=2
Ng_ref_bn0 g_ref_b_s0 rst vss vss nmos_rvt l=20n nfin=2
Ng_ref_bn1 ref_hold ref_arm g_ref_b_s0 vss nmos_rvt l=20n nfin=2
Ng_ref_bp0 ref_hold ref_arm vdd vdd pmos_rvt l=20n nfin=2
Ng_ref_bp1 ref_hold rst vdd vdd pmos_rvt l=20n nfin=2
Ng_upn0 g_up_s0 rst vss vss nmos_rvt l=20n nfin=2
Ng_upn1 g_up_s1 ref_arm g_up_s0 vss nmos_rvt l=20n nfin=2
Ng_upn2 upn ref_set g_up_s1 vss nmos_rvt l=20n nfin=2
Ng_upp0 upn ref_set vdd vdd pmos_rvt l=20n nfin=2
Ng_upp1 upn ref_arm vdd vdd pmos_rvt l=20n nfin=2
Ng_upp2 upn rst vdd vdd pmos_rvt l=20n nfin=2

* feedback side
Ng_fb_inn0 g_fb_in_s0 dnn vss vss nmos_rvt l=20n nfin=2
Ng_fb_inn1 fb_set fbn g_fb_in_s0 vss nmos_rvt l=20n nfin=2
Ng_fb_inp0 fb_set fbn vdd vdd pmos_rvt l=20n nfin=2
Ng_fb_inp1 fb_set dnn vdd vdd pmos_rvt l=20n nfin=2
Ng_fb_an0 g_fb_a_s0 fb_hold vss vss nmos_rvt l=20n nfin=2
Ng_fb_an1 fb_arm fb_set g_fb_a_s0 vss nmos_rvt l=20n nfin=2
Ng_fb_ap0 fb_arm fb_set vdd vdd pmos_rvt l=20n nfin=2
Ng_fb_ap1 fb_arm fb_hold vdd vdd pmos_rvt l=20n nfin=2
Ng_fb_bn0 g_fb_b_s0 rst vss vss nmos_rvt l=20n nfin=2
Ng_fb_bn1 fb_hold fb_arm g_fb_b_s0 vss nmos_rvt l=20n nfin=2
Ng_fb_bp0 fb_hold fb_arm vdd vdd pmos_rvt l=20n nfin=2
Ng_fb_bp1 fb_hold rst vdd vdd pmos_rvt l=20n nfin=2
Ng_dnn0 g_dn_s0 rst vss vss nmos_rvt l=20n nfin=2
Ng_dnn1 g_dn_s1 fb_arm g_dn_s0 vss nmos_rvt l=20n nfin=2
Ng_dnn2 dnn fb_set g_dn_s1 vss nmos_rvt l=20n nfin=2
Ng_dnp0 dnn fb_set vdd vdd pmos_rvt l=20n nfin=2
Ng_dnp1 dnn fb_arm vdd vdd pmos_rvt l=20n nfin=2
Ng_dnp2 dnn rst vdd vdd pmos_rvt l=20n nfin=2

* reset and its delay
* the delay keeps up and dn high together in lock, so there is no dead zone
Ng_rstn0 g_rst_s0 fb_arm vss vss nmos_rvt l=20n nfin=2
Ng_rstn1 g_rst_s1 fb_set g_rst_s0 vss nmos_rvt l=20n nfin=2
Ng_rstn2 g_rst_s2 ref_set g_rst_s1 vss nmos_rvt l=20n nfin=2
Ng_rstn3 clr ref_arm g_rst_s2 vss nmos_rvt l=20n nfin=2
Ng_rstp0 clr ref_arm vdd vdd pmos_rvt l=20n nfin=2
Ng_rstp1 clr ref_set vdd vdd pmos_rvt l=20n nfin=2
Ng_rstp2 clr fb_set vdd vdd pmos_rvt l=20n nfin=2
Ng_rstp3 clr fb_arm vdd vdd pmos_rvt l=20n nfin=2
* wide long-channel stages whose own gate load, not the wire, sets the delay
* slvt at this length spreads least from tt to ff, where the overlap is shortest
Ni_rst0n clr_d0 clr vss vss nmos_slvt l=43n nfin=7
Ni_rst0p clr_d0 clr vdd vdd pmos_slvt l=43n nfin=7
Ni_rst1n rst clr_d0 vss vss nmos_slvt l=43n nfin=4
Ni_rst1p rst clr_d0 vdd vdd pmos_slvt l=43n nfin=4

* up drivers
* the true output has three inverters, the complement two and a pass gate, so both edges line up
Ni_up0n upa upn vss vss nmos_rvt l=20n nfin=2
Ni_up0p upa upn vdd vdd pmos_rvt l=20n nfin=2
Ni_up1n upc upa vss vss nmos_rvt l=20n nfin=2
Ni_up1p upc upa vdd vdd pmos_rvt l=20n nfin=2
Ni_up2n up upc vss vss nmos_rvt l=20n nfin=3 $ drives the pump switch gates
Ni_up2p up upc vdd vdd pmos_rvt l=20n nfin=3
Nt_upn upt vdd upa vss nmos_rvt l=20n nfin=2 $ always on, matches an inverter delay
Nt_upp upt vss upa vdd pmos_rvt l=20n nfin=2
Ni_upbn upb upt vss vss nmos_rvt l=20n nfin=3
Ni_upbp upb upt vdd vdd pmos_rvt l=20n nfin=3

* dn drivers
* the true output has three inverters, the complement two and a pass gate, so both edges line up
Ni_dn0n dna dnn vss vss nmos_rvt l=20n nfin=2
Ni_dn0p dna dnn vdd vdd pmos_rvt l=20n nfin=2
Ni_dn1n dnc dna vss vss nmos_rvt l=20n nfin=2
Ni_dn1p dnc dna vdd vdd pmos_rvt l=20n nfin=2
Ni_dn2n dn dnc vss vss nmos_rvt l=20n nfin=3 $ drives the pump switch gates
Ni_dn2p dn dnc vdd vdd pmos_rvt l=20n nfin=3
Nt_dnn dnt vdd dna vss nmos_rvt l=20n nfin=2 $ always on, matches an inverter delay
Nt_dnp dnt vss dna vdd pmos_rvt l=20n nfin=2
Ni_dnbn dnb dnt vss vss nmos_rvt l=20n nfin=3
Ni_dnbp dnb dnt vdd vdd pmos_rvt l=20n nfin=3

* ref lock-window delay
Ni_refd0n ref_d0 ref vss vss nmos_rvt l=20n nfin=2 $ isolates the input from the long gates
Ni_refd0p ref_d0 ref vdd vdd pmos_rvt l=20n nfin=2
Ni_refd1n ref_d1 ref_d0 vss vss nmos_rvt l=405n nfin=1 $ long channel sets about 200 ps a stage
Ni_refd1p ref_d1 ref_d0 vdd vdd pmos_rvt l=405n nfin=1
Ni_refd2n ref_d2 ref_d1 vss vss nmos_rvt l=405n nfin=1
Ni_refd2p ref_d2 ref_d1 vdd vdd pmos_rvt l=405n nfin=1
Ni_refd3n ref_late ref_d2 vss vss nmos_rvt l=20n nfin=2 $ restores a sharp edge
Ni_refd3p ref_late ref_d2 vdd vdd pmos_rvt l=20n nfin=2

* fb lock-window delay
Ni_fbd0n fb_d0 fb vss vss nmos_rvt l=20n nfin=2 $ isolates the input from the long gates
Ni_fbd0p fb_d0 fb vdd vdd pmos_rvt l=20n nfin=2
Ni_fbd1n fb_d1 fb_d0 vss vss nmos_rvt l=405n nfin=1 $ long channel sets about 200 ps a stage
Ni_fbd1p fb_d1 fb_d0 vdd vdd pmos_rvt l=405n nfin=1
Ni_fbd2n fb_d2 fb_d1 vss vss nmos_rvt l=405n nfin=1
Ni_fbd2p fb_d2 fb_d1 vdd vdd pmos_rvt l=405n nfin=1
Ni_fbd3n fb_late fb_d2 vss vss nmos_rvt l=20n nfin=2 $ restores a sharp edge
Ni_fbd3p fb_late fb_d2 vdd vdd pmos_rvt l=20n nfin=2

* wire load
Cw_refn refn vss {wire_c}
Cw_fbn fbn vss {wire_c}
Cw_g_ref_in_s0 g_ref_in_s0 vss {wire_c}
Cw_g_ref_a_s0 g_ref_a_s0 vss {wire_c}
Cw_g_ref_b_s0 g_ref_b_s0 vss {wire_c}
Cw_g_up_s0 g_up_s0 vss {wire_c}
Cw_g_up_s1 g_up_s1 vss {wire_c}
Cw_ref_set ref_set vss {wire_c}
Cw_ref_arm ref_arm vss {wire_c}
Cw_ref_hold ref_hold vss {wire_c}
Cw_upn upn vss {wire_c}
Cw_g_fb_in_s0 g_fb_in_s0 vss {wire_c}
Cw_g_fb_a_s0 g_fb_a_s0 vss {wire_c}
Cw_g_fb_b_s0 g_fb_b_s0 vss {wire_c}
Cw_g_dn_s0 g_dn_s0 vss {wire_c}
Cw_g_dn_s1 g_dn_s1 vss {wire_c}
Cw_fb_set fb_set vss {wire_c}
Cw_fb_arm fb_arm vss {wire_c}
Cw_fb_hold fb_hold vss {wire_c}
Cw_dnn dnn vss {wire_c}
Cw_g_rst_s0 g_rst_s0 vss {wire_c}
Cw_g_rst_s1 g_rst_s1 vss {wire_c}
Cw_g_rst_s2 g_rst_s2 vss {wire_c}
Cw_clr clr vss {wire_c}
Cw_clr_d0 clr_d0 vss {wire_c}
Cw_rst rst vss {wire_c}
Cw_upa upa vss {wire_c}
Cw_upc upc vss {wire_c}
Cw_upt upt vss {wire_c}
Cw_dna dna vss {wire_c}
Cw_dnc dnc vss {wire_c}
Cw_dnt dnt vss {wire_c}
Cw_ref_d0 ref_d0 vss {wire_c}
Cw_ref_d1 ref_d1 vss {wire_c}
Cw_ref_d2 ref_d2 vss {wire_c}
Cw_fb_d0 fb_d0 vss {wire_c}
Cw_fb_d1 fb_d1 vss {wire_c}
Cw_fb_d2 fb_d2 vss {wire_c}
.ends pfd
