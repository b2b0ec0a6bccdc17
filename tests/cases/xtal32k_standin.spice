* xtal32k stand-in for bench tests

* Test input only, never a product cell. It has the port order of xtal32k so
* that the benches run before the real netlist exists.
.subckt xtal32k VDD VSS EN BOOST CLK xin1 xout1 xin2 xout2

* core inverters
XMn1 xout1 xin1 VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1
XMp1 xout1 xin1 VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1
Rfeedback1 xout1 xin1 16meg
XMn2 xout2 xin2 VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1
XMp2 xout2 xin2 VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1
Rfeedback2 xout2 xin2 16meg

* complements of EN and BOOST
XMen_n en_b EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMen_p en_b EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMboost_n boost_b BOOST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMboost_p boost_b BOOST VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* Switch the boost inverters at their sources, where the switch gates see the
* full supply. Switches in ngspice's sw model would be open in AC analysis.
XMnb1 xout1 xin1 boost_n1 VSS sg13_lv_nmos w=0.15u l=4u ng=1
XMsn1 boost_n1 BOOST enabled_n1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMen1 enabled_n1 EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMpb1 xout1 xin1 boost_p1 VDD sg13_lv_pmos w=0.15u l=4u ng=1
XMsp1 boost_p1 boost_b enabled_p1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMep1 enabled_p1 en_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMnb2 xout2 xin2 boost_n2 VSS sg13_lv_nmos w=0.15u l=4u ng=1
XMsn2 boost_n2 BOOST enabled_n2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMen2 enabled_n2 EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMpb2 xout2 xin2 boost_p2 VDD sg13_lv_pmos w=0.15u l=4u ng=1
XMsp2 boost_p2 boost_b enabled_p2 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMep2 enabled_p2 en_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* Start the switch stacks at their rails. From 0 V their inner nodes sit
* between two devices that are off, and ngspice falls back to gmin stepping.
.nodeset v(enabled_n1)=0 v(enabled_n2)=0 v(boost_n1)=0 v(boost_n2)=0
.nodeset v(enabled_p1)={vdd} v(enabled_p2)={vdd} v(boost_p1)={vdd} v(boost_p2)={vdd}

* clock buffer on xin1, and the same load on xin2
XMnc CLK xin1 VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1
XMpc CLK xin1 VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1
XMnd dummy xin2 VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1
XMpd dummy xin2 VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1
.ends xtal32k
