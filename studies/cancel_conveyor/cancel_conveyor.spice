.subckt psd_cancel_conveyor end vx gate vmc vbn vdd vss
XMina mirror end tail vss sg13_lv_nmos w=10u l=2u ng=2
XMinb gate vx tail vss sg13_lv_nmos w=10u l=2u ng=2
XMmirror mirror mirror vdd vdd sg13_lv_pmos w=1u l=2u ng=1
XMout gate mirror vdd vdd sg13_lv_pmos w=1u l=2u ng=1
XMtail_0 tail vbn Mtail_s1 vss sg13_lv_nmos w=0.5u l=9.615u ng=1
XMtail_1 Mtail_s1 vbn Mtail_s2 vss sg13_lv_nmos w=0.5u l=9.615u ng=1
XMtail_2 Mtail_s2 vbn Mtail_s3 vss sg13_lv_nmos w=0.5u l=9.615u ng=1
XMtail_3 Mtail_s3 vbn Mtail_s4 vss sg13_lv_nmos w=0.5u l=9.615u ng=1
XMtail_4 Mtail_s4 vbn Mtail_s5 vss sg13_lv_nmos w=0.5u l=9.615u ng=1
XMtail_5 Mtail_s5 vbn Mtail_s6 vss sg13_lv_nmos w=0.5u l=9.615u ng=1
XMtail_6 Mtail_s6 vbn Mtail_s7 vss sg13_lv_nmos w=0.5u l=9.615u ng=1
XMtail_7 Mtail_s7 vbn Mtail_s8 vss sg13_lv_nmos w=0.5u l=9.615u ng=1
XMtail_8 Mtail_s8 vbn Mtail_s9 vss sg13_lv_nmos w=0.5u l=9.615u ng=1
XMtail_9 Mtail_s9 vbn Mtail_s10 vss sg13_lv_nmos w=0.5u l=9.615u ng=1
XMtail_10 Mtail_s10 vbn Mtail_s11 vss sg13_lv_nmos w=0.5u l=9.615u ng=1
XMtail_11 Mtail_s11 vbn Mtail_s12 vss sg13_lv_nmos w=0.5u l=9.615u ng=1
XMtail_12 Mtail_s12 vbn vss vss sg13_lv_nmos w=0.5u l=9.615u ng=1
XCdamp end vss cap_cmim w=36u l=36u
XMc_0 end gate Mc_s1 vmc sg13_lv_pmos w=2u l=6.165u ng=1
XMc_1 Mc_s1 gate vmc vmc sg13_lv_pmos w=2u l=6.165u ng=1
.ends psd_cancel_conveyor
