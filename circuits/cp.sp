.subckt cp up dn upb dnb vctrl trim5 trim4 trim3 trim2 trim1 trim0 en ibias vdd vss

* bias
Nbias ibias ibias vss vss nmos_lvt l=60n nfin=8 $ eight units, so a unit copies ibias/8
Cbias ibias vss {0.5p*cscale} $ the trim switches kick the bias line through the source gates; this holds it

* replica branch
* a quarter of the code 32 pump, switches included, so it sees the same drops
Nrep_p rep_ps vbp vdd vdd pmos_lvt l=40n nfin=32 $ eight units of four fins
Nrep_sp rep vss rep_ps vdd pmos_lvt l=20n nfin=4 $ quarter of the up switch, held on
Nrep_sn rep vdd rep_ns vss nmos_lvt l=20n nfin=4 $ quarter of the dn switch, held on
Nrep_n rep_ns ibias vss vss nmos_lvt l=60n nfin=8 $ eight nmos units, 10 uA

* replica amplifier, drives vbp until rep equals vctrl
* the miller capacitor to rep makes vbp the dominant pole of this two-stage loop
Na1_tail a1_s ibias vss vss nmos_lvt l=60n nfin=8 $ 10 uA tail, slews 100 mV/ns into ccomp
Na1_inp a1_m rep a1_s vss nmos_lvt l=60n nfin=4 $ lvt keeps both pair and tail saturated from 0.40 to 0.56 V
Na1_inn vbp vctrl a1_s vss nmos_lvt l=60n nfin=4
Na1_ld a1_m a1_m vdd vdd pmos_lvt l=40n nfin=16 $ same density as the sources, so vbp sits near a1_m
Na1_lo vbp a1_m vdd vdd pmos_lvt l=40n nfin=16
Ccomp vbp rep {100f*cscale}

* unity-gain buffer of vctrl for the idle current path
Na2_tail a2_s ibias vss vss nmos_lvt l=60n nfin=8 $ 10 uA tail
Na2_inp a2_m vctrl a2_s vss nmos_lvt l=60n nfin=4
Na2_inn park park a2_s vss nmos_lvt l=60n nfin=4
Na2_ld a2_m a2_m vdd vdd pmos_lvt l=40n nfin=32
Na2_lo park a2_m vdd vdd pmos_lvt l=40n nfin=32
Cpark park vss {1p*cscale}

* enable
* en low opens sw_up and sw_dn and closes both park switches, and the trim bits alone bias the sources,
* so no source gate moves at the enable and an UP held while the pump is off leaks nothing into vctrl
Nen_n enb en vss vss nmos_lvt l=20n nfin=2 $ static, so two fins are plenty for four gates
Nen_p enb en vdd vdd pmos_lvt l=20n nfin=2

* switch drivers
* one stage to each switch gate, a nand for sw_up and sw_dnx and a nor for sw_upx and sw_dn, so the two switches of a pair still move together
Ngup_n1 gup up gup_s vss nmos_lvt l=20n nfin=6 $ two in series of six fins drive as three, an INVx1
Ngup_n0 gup_s en vss vss nmos_lvt l=20n nfin=6
Ngup_p1 gup up vdd vdd pmos_lvt l=20n nfin=3 $ three fins, the INVx1 that drove the switch before
Ngup_p0 gup en vdd vdd pmos_lvt l=20n nfin=3
Ngupx_p1 gupx upb gupx_s vdd pmos_lvt l=20n nfin=6 $ mirrors the nand, so gupx rises as fast as gup falls
Ngupx_p0 gupx_s enb vdd vdd pmos_lvt l=20n nfin=6
Ngupx_n1 gupx upb vss vss nmos_lvt l=20n nfin=3
Ngupx_n0 gupx enb vss vss nmos_lvt l=20n nfin=3
Ngdn_p1 gdn dnb gdn_s vdd pmos_lvt l=20n nfin=6 $ as gupx
Ngdn_p0 gdn_s enb vdd vdd pmos_lvt l=20n nfin=6
Ngdn_n1 gdn dnb vss vss nmos_lvt l=20n nfin=3
Ngdn_n0 gdn enb vss vss nmos_lvt l=20n nfin=3
Ngdnx_n1 gdnx dn gdnx_s vss nmos_lvt l=20n nfin=6 $ as gup
Ngdnx_n0 gdnx_s en vss vss nmos_lvt l=20n nfin=6
Ngdnx_p1 gdnx dn vdd vdd pmos_lvt l=20n nfin=3
Ngdnx_p0 gdnx en vdd vdd pmos_lvt l=20n nfin=3

* switches
* each source steers between vctrl and park, so its drain never swings and shares no charge
Nsw_up vctrl gup pd vdd pmos_lvt l=20n nfin=16 $ lvt, since slvt leaks about 1 uA at ff_hot
Nsw_upx park gupx pd vdd pmos_lvt l=20n nfin=16 $ equal to sw_up, so their kicks on pd cancel
Nsw_dn vctrl gdn nd vss nmos_lvt l=20n nfin=16 $ lvt, as sw_up
Nsw_dnx park gdnx nd vss nmos_lvt l=20n nfin=16 $ equal to sw_dn

* trim bits
* each bit switches its source gates between the bias and the off rail, because a gate switch costs no headroom

* bit 0
Nb0_invn b0_off trim0 vss vss nmos_rvt l=20n nfin=1
Nb0_invp b0_off trim0 vdd vdd pmos_rvt l=20n nfin=1
Nb0_tpn b0_gp trim0 vbp vss nmos_lvt l=20n nfin=1
Nb0_tpp b0_gp b0_off vbp vdd pmos_lvt l=20n nfin=1
Nb0_pup b0_gp trim0 vdd vdd pmos_lvt l=20n nfin=1
Nb0_tnn b0_gn trim0 ibias vss nmos_lvt l=20n nfin=1
Nb0_tnp b0_gn b0_off ibias vdd pmos_lvt l=20n nfin=1
Nb0_pdn b0_gn b0_off vss vss nmos_lvt l=20n nfin=1
Nb0_p pd b0_gp vdd vdd pmos_lvt l=40n nfin=4 $ 1 units of four fins
Nb0_n nd b0_gn vss vss nmos_lvt l=60n nfin=1 $ 1 units of one fin

* bit 1
Nb1_invn b1_off trim1 vss vss nmos_rvt l=20n nfin=1
Nb1_invp b1_off trim1 vdd vdd pmos_rvt l=20n nfin=1
Nb1_tpn b1_gp trim1 vbp vss nmos_lvt l=20n nfin=1
Nb1_tpp b1_gp b1_off vbp vdd pmos_lvt l=20n nfin=1
Nb1_pup b1_gp trim1 vdd vdd pmos_lvt l=20n nfin=1
Nb1_tnn b1_gn trim1 ibias vss nmos_lvt l=20n nfin=1
Nb1_tnp b1_gn b1_off ibias vdd pmos_lvt l=20n nfin=1
Nb1_pdn b1_gn b1_off vss vss nmos_lvt l=20n nfin=1
Nb1_p pd b1_gp vdd vdd pmos_lvt l=40n nfin=8 $ 2 units of four fins
Nb1_n nd b1_gn vss vss nmos_lvt l=60n nfin=2 $ 2 units of one fin

* bit 2
Nb2_invn b2_off trim2 vss vss nmos_rvt l=20n nfin=1
Nb2_invp b2_off trim2 vdd vdd pmos_rvt l=20n nfin=1
Nb2_tpn b2_gp trim2 vbp vss nmos_lvt l=20n nfin=1
Nb2_tpp b2_gp b2_off vbp vdd pmos_lvt l=20n nfin=1
Nb2_pup b2_gp trim2 vdd vdd pmos_lvt l=20n nfin=1
Nb2_tnn b2_gn trim2 ibias vss nmos_lvt l=20n nfin=1
Nb2_tnp b2_gn b2_off ibias vdd pmos_lvt l=20n nfin=1
Nb2_pdn b2_gn b2_off vss vss nmos_lvt l=20n nfin=1
Nb2_p pd b2_gp vdd vdd pmos_lvt l=40n nfin=16 $ 4 units of four fins
Nb2_n nd b2_gn vss vss nmos_lvt l=60n nfin=4 $ 4 units of one fin

* bit 3
Nb3_invn b3_off trim3 vss vss nmos_rvt l=20n nfin=1
Nb3_invp b3_off trim3 vdd vdd pmos_rvt l=20n nfin=1
Nb3_tpn b3_gp trim3 vbp vss nmos_lvt l=20n nfin=1
Nb3_tpp b3_gp b3_off vbp vdd pmos_lvt l=20n nfin=1
Nb3_pup b3_gp trim3 vdd vdd pmos_lvt l=20n nfin=1
Nb3_tnn b3_gn trim3 ibias vss nmos_lvt l=20n nfin=1
Nb3_tnp b3_gn b3_off ibias vdd pmos_lvt l=20n nfin=1
Nb3_pdn b3_gn b3_off vss vss nmos_lvt l=20n nfin=1
Nb3_p pd b3_gp vdd vdd pmos_lvt l=40n nfin=32 $ 8 units of four fins
Nb3_n nd b3_gn vss vss nmos_lvt l=60n nfin=8 $ 8 units of one fin

* bit 4
Nb4_invn b4_off trim4 vss vss nmos_rvt l=20n nfin=1
Nb4_invp b4_off trim4 vdd vdd pmos_rvt l=20n nfin=1
Nb4_tpn b4_gp trim4 vbp vss nmos_lvt l=20n nfin=1
Nb4_tpp b4_gp b4_off vbp vdd pmos_lvt l=20n nfin=1
Nb4_pup b4_gp trim4 vdd vdd pmos_lvt l=20n nfin=1
Nb4_tnn b4_gn trim4 ibias vss nmos_lvt l=20n nfin=1
Nb4_tnp b4_gn b4_off ibias vdd pmos_lvt l=20n nfin=1
Nb4_pdn b4_gn b4_off vss vss nmos_lvt l=20n nfin=1
Nb4_p pd b4_gp vdd vdd pmos_lvt l=40n nfin=64 $ 16 units of four fins
Nb4_n nd b4_gn vss vss nmos_lvt l=60n nfin=16 $ 16 units of one fin

* bit 5
Nb5_invn b5_off trim5 vss vss nmos_rvt l=20n nfin=1
Nb5_invp b5_off trim5 vdd vdd pmos_rvt l=20n nfin=1
Nb5_tpn b5_gp trim5 vbp vss nmos_lvt l=20n nfin=1
Nb5_tpp b5_gp b5_off vbp vdd pmos_lvt l=20n nfin=1
Nb5_pup b5_gp trim5 vdd vdd pmos_lvt l=20n nfin=1
Nb5_tnn b5_gn trim5 ibias vss nmos_lvt l=20n nfin=1
Nb5_tnp b5_gn b5_off ibias vdd pmos_lvt l=20n nfin=1
Nb5_pdn b5_gn b5_off vss vss nmos_lvt l=20n nfin=1
Nb5_p pd b5_gp vdd vdd pmos_lvt l=40n nfin=128 $ 32 units of four fins
Nb5_n nd b5_gn vss vss nmos_lvt l=60n nfin=32 $ 32 units of one fin

* wire load
Cw_rep_ps rep_ps vss {wire_c}
Cw_rep rep vss {wire_c}
Cw_rep_ns rep_ns vss {wire_c}
Cw_a1_s a1_s vss {wire_c}
Cw_a1_m a1_m vss {wire_c}
Cw_vbp vbp vss {wire_c}
Cw_a2_s a2_s vss {wire_c}
Cw_a2_m a2_m vss {wire_c}
Cw_park park vss {wire_c}
Cw_pd pd vss {wire_c}
Cw_nd nd vss {wire_c}
Cw_enb enb vss {wire_c}
Cw_gup gup vss {wire_c}
Cw_gup_s gup_s vss {wire_c}
Cw_gupx gupx vss {wire_c}
Cw_gupx_s gupx_s vss {wire_c}
Cw_gdn gdn vss {wire_c}
Cw_gdn_s gdn_s vss {wire_c}
Cw_gdnx gdnx vss {wire_c}
Cw_gdnx_s gdnx_s vss {wire_c}
Cw_b0_off b0_off vss {wire_c}
Cw_b0_gp b0_gp vss {wire_c}
Cw_b0_gn b0_gn vss {wire_c}
Cw_b1_off b1_off vss {wire_c}
Cw_b1_gp b1_gp vss {wire_c}
Cw_b1_gn b1_gn vss {wire_c}
Cw_b2_off b2_off vss {wire_c}
Cw_b2_gp b2_gp vss {wire_c}
Cw_b2_gn b2_gn vss {wire_c}
Cw_b3_off b3_off vss {wire_c}
Cw_b3_gp b3_gp vss {wire_c}
Cw_b3_gn b3_gn vss {wire_c}
Cw_b4_off b4_off vss {wire_c}
Cw_b4_gp b4_gp vss {wire_c}
Cw_b4_gn b4_gn vss {wire_c}
Cw_b5_off b5_off vss {wire_c}
Cw_b5_gp b5_gp vss {wire_c}
Cw_b5_gn b5_gn vss {wire_c}
.ends cp
