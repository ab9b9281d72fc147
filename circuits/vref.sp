.subckt vref ibias psel1 psel0 vpre pre_en vctrl vdd vss

* reference, the whole pin current through rdegen
Nbias ibias ibias degen vss nmos_slvt l=40n nfin=8 $ eight fins keep the pin under 0.46 v with 0.2 v under it
Rdegen degen vss {20k*rscale}
Cw_ibias ibias vss {wire_c}
Cw_degen degen vss {wire_c}

* bias copies
Ncopy pbias ibias copy vss nmos_slvt l=40n nfin=8 $ same density and degeneration as nbias, about 10 ua
Rcopy copy vss {20k*rscale}
Npbias pbias pbias vdd vdd pmos_lvt l=40n nfin=8
Nnfeed nbias pbias vdd vdd pmos_lvt l=40n nfin=8
Nnbias nbias nbias vss vss nmos_slvt l=40n nfin=4 $ buffer bias, the density the tail and sink copy
Cw_copy copy vss {wire_c}
Cw_pbias pbias vss {wire_c}
Cw_nbias nbias vss {wire_c}

* replica ladder loop
* The amplifier holds the replica tap at degen. The replica sees the same drain voltage as the
* ladder feed, so the feed carries exactly a quarter-scale copy of its current at every corner.
Natail atail pbias vdd vdd pmos_lvt l=40n nfin=4 $ 5 ua
Nain1 aout sense atail vdd pmos_slvt l=40n nfin=8 $ slvt keeps atail clear of vdd with the inputs at 0.2 v
Nain2 adiode degen atail vdd pmos_slvt l=40n nfin=8
Naload1 aout adiode vss vss nmos_slvt l=40n nfin=4
Naload2 adiode adiode vss vss nmos_slvt l=40n nfin=4
Nstage2 pgate aout vss vss nmos_slvt l=40n nfin=4 $ same density as the loads, so aout rests at adiode
Ccomp aout vss {0.5p*cscale} $ small, so the replica settles within nanoseconds of start-up
Npdiode pgate pgate vdd vdd pmos_lvt l=40n nfin=6
Nreplica rtop pgate vdd vdd pmos_lvt l=40n nfin=6 $ a sixteenth of nfeed into sixteen times the ladder resistance
Rrtop rtop sense {144k*rscale}
Rrsense sense vss {80k*rscale}
Nfeed vtop pgate vdd vdd pmos_lvt l=40n nfin=96 $ 40 ua with 0.1 v across it at ss
Cw_atail atail vss {wire_c}
Cw_aout aout vss {wire_c}
Cw_adiode adiode vss {wire_c}
Cw_pgate pgate vss {wire_c}
Cw_rtop rtop vss {wire_c}
Cw_sense sense vss {wire_c}

* start-up
* From an all-zero power-up the amplifier only slews its tail current into ccomp, and
* the replica took about 80 ns to leave zero. The diode side of the amplifier carries no
* current until sense comes within a few tens of millivolts of degen, so while it is dry
* start stays high, a second tail current is steered into aout and the buffer is held off.
Nstartsense start adiode vss vss nmos_slvt l=40n nfin=8 $ twice naload2, 5 ua settled against the 1.25 ua pull-up
Nstartload start pbias vdd vdd pmos_lvt l=40n nfin=1
Cstart start vdd {1f*cscale} $ lifts start with the supply, before pbias exists
Nstartinvn startb start vss vss nmos_lvt l=20n nfin=2
Nstartinvp startb start vdd vdd pmos_lvt l=20n nfin=2
Nkicksource kick pbias vdd vdd pmos_lvt l=40n nfin=4 $ 5 ua, as natail, keeps the overshoot near 1%
Nkick aout startb kick vdd pmos_rvt l=40n nfin=2 $ rvt and long, its leakage would offset the replica
Cw_start start vss {wire_c}
Cw_startb startb vss {wire_c}
Cw_kick kick vss {wire_c}

* taps
* A quarter of the resistance at four times the current keeps the ladder's time constant
* near a nanosecond, so the taps follow the replica at start-up.
Rtop vtop vhi {1k*rscale}
Rhi vhi vsearch {1k*rscale}
Rsearch vsearch vlo {1k*rscale}
Rlo vlo vbottom {1k*rscale}
Rbottom vbottom vss {10k*rscale}
Cvtop vtop vss {10f*cscale}
Cvhi vhi vss {10f*cscale}
Cvsearch vsearch vss {20f*cscale} $ the mux load sees under 3 kohm, so a small cap suffices
Cvlo vlo vss {10f*cscale}
Cvbottom vbottom vss {10f*cscale}

* tap select, psel0 first, then psel1
Ninv0n psel0b psel0 vss vss nmos_lvt l=20n nfin=2
Ninv0p psel0b psel0 vdd vdd pmos_lvt l=20n nfin=2
Ninv1n psel1b psel1 vss vss nmos_lvt l=20n nfin=2
Ninv1p psel1b psel1 vdd vdd pmos_lvt l=20n nfin=2
Nlon vlo psel0b low vss nmos_lvt l=20n nfin=2
Nlop vlo psel0 low vdd pmos_lvt l=20n nfin=2
Nhin vhi psel0 low vss nmos_lvt l=20n nfin=2
Nhip vhi psel0b low vdd pmos_lvt l=20n nfin=2
Nbotn vbottom psel0b high vss nmos_lvt l=20n nfin=2
Nbotp vbottom psel0 high vdd pmos_lvt l=20n nfin=2
Ntopn vtop psel0 high vss nmos_lvt l=20n nfin=2
Ntopp vtop psel0b high vdd pmos_lvt l=20n nfin=2
Nlown low psel1b vpre vss nmos_lvt l=20n nfin=2
Nlowp low psel1 vpre vdd pmos_lvt l=20n nfin=2
Nhighn high psel1 vpre vss nmos_lvt l=20n nfin=2
Nhighp high psel1b vpre vdd pmos_lvt l=20n nfin=2
Cw_psel0b psel0b vss {wire_c}
Cw_psel1b psel1b vss {wire_c}
Cw_low low vss {wire_c}
Cw_high high vss {wire_c}

* buffer enable, held off until the replica has started
Nennand1 pre_enb pre_en enstack vss nmos_lvt l=20n nfin=2
Nennand2 enstack startb vss vss nmos_lvt l=20n nfin=2
Nepnand1 pre_enb pre_en vdd vdd pmos_lvt l=20n nfin=2
Nepnand2 pre_enb startb vdd vdd pmos_lvt l=20n nfin=2
Neninvn en pre_enb vss vss nmos_lvt l=20n nfin=2
Neninvp en pre_enb vdd vdd pmos_lvt l=20n nfin=2
Nbiason nbias en bgate vss nmos_lvt l=20n nfin=2
Nbiasoff bgate pre_enb vss vss nmos_lvt l=20n nfin=2
Ngatepark gate en pbias vdd pmos_lvt l=20n nfin=2 $ parks the drive gate near its on level, the header blocks the path
Cw_pre_enb pre_enb vss {wire_c}
Cw_enstack enstack vss {wire_c}
Cw_en en vss {wire_c}
Cw_bgate bgate vss {wire_c}

* buffer ota, vctrl on the diode side
* The pair and the loads are two instances a side, so that their doubled area shows in the
* mismatch samples, which draw the same threshold offset for a device of any size. Each load's
* resistor cuts its share of the offset to about a quarter of an input device's.
Ntail tail bgate vss vss nmos_slvt l=40n nfin=120 $ 300 ua sets the slew into the miller cap
Nsense1 mirror vctrl tail vss nmos_rvt l=40n nfin=120 $ rvt drops the tail, so the pair keeps its gain with 0.665 v
Nsense2 mirror vctrl tail vss nmos_rvt l=40n nfin=120
Nref1 gate vsearch tail vss nmos_rvt l=40n nfin=120
Nref2 gate vsearch tail vss nmos_rvt l=40n nfin=120
Nload1 mirror mirror loadtop1 vdd pmos_slvt l=40n nfin=150 $ with its resistor, sized so the drive gate rests near the mirror level while the filter charges
Nload2 mirror mirror loadtop2 vdd pmos_slvt l=40n nfin=150
Nout1 gate mirror outtop1 vdd pmos_slvt l=40n nfin=150
Nout2 gate mirror outtop2 vdd pmos_slvt l=40n nfin=150
Rload1 vdd loadtop1 {1300*rscale}
Rload2 vdd loadtop2 {1300*rscale}
Rout1 vdd outtop1 {1300*rscale}
Rout2 vdd outtop2 {1300*rscale}
Cw_tail tail vss {wire_c}
Cw_mirror mirror vss {wire_c}
Cw_gate gate vss {wire_c}
Cw_loadtop1 loadtop1 vss {wire_c}
Cw_loadtop2 loadtop2 vss {wire_c}
Cw_outtop1 outtop1 vss {wire_c}
Cw_outtop2 outtop2 vss {wire_c}

* output stage, off and stacked while pre_en is low
Nheader source pre_enb vdd vdd pmos_rvt l=40n nfin=400 $ rvt and long to block leakage, wide since its drop degenerates the drive
Ndrive vctrl gate source vdd pmos_lvt l=20n nfin=1200 $ carries the sink plus the charging current of the filter, lvt to rest at the degenerated mirror's level
Nsink vctrl bgate foot vss nmos_slvt l=40n nfin=400 $ 1 ma narrows the drive current range, and its leakage offsets the header's
Nfoot foot en vss vss nmos_rvt l=20n nfin=520
Rzero zmid comp {120*rscale}
Cmiller comp gate {3p*cscale}
Cw_source source vss {wire_c}
Cw_foot foot vss {wire_c}
Cw_comp comp vss {wire_c}

* miller path switch, open while the buffer is off
* Without it the off buffer hung the miller capacitor on vctrl through the gate's park switch, a
* 3 pF and 14 kohm branch with its corner near 3.7 MHz, inside the loop's bandwidth.
Nzn vctrl en zmid vss nmos_slvt l=20n nfin=256 $ wide, since its on-resistance (about 30 ohm) adds to rzero
Nzp vctrl pre_enb zmid vdd pmos_slvt l=20n nfin=256
Cw_zmid zmid vss {wire_c}

.ends vref
