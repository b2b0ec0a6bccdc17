* xtal32k with capacitive nodes, kept as a test input

* Test input only, the netlist of the schematic before the core with
* resistive nodes, written by xschem from xschem/xtal32k.sch of commit 4624c42
* with the sch_path line left out. Its run mode has a
* growing RC root at every corner, so the rcmode bench has a mode to measure.
.subckt xtal32k VDD VSS EN BOOST CLK xin1 xout1 xin2 xout2
*.PININFO VDD:B VSS:B EN:I BOOST:I CLK:O xin1:B xout1:B xin2:B xout2:B
XMN1 xout1 xin1 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMP1 xout1 xin1 vtail vtail sg13_lv_pmos w=8u l=1u ng=1 m=1
XMN2 xout2 xin2 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMP2 xout2 xin2 vtail vtail sg13_lv_pmos w=8u l=1u ng=1 m=1
XMPT vtail vbp VDD VDD sg13_lv_pmos w=40u l=4u ng=4 m=1
XMNRD rdb_1 BOOST rdb_2 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMNPD1 xout1 en_b VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
XMNPD2 xout2 en_b VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
XMPE en_b EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XMNE en_b EN VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XMNR1 vbn vbn VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1
XMNR2 vbp vbn ref_res VSS sg13_lv_nmos w=8u l=4u ng=1 m=1
XMPR1 vbp vbp VDD VDD sg13_lv_pmos w=4u l=4u ng=1 m=1
XMPR2 vbn vbp VDD VDD sg13_lv_pmos w=4u l=4u ng=1 m=1
XMPOFF vbp EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XMNOFF vbn en_b VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
XMST1A start_a en_b VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1 m=1
XMST1B start_b en_b start_a VDD sg13_lv_pmos w=0.15u l=40u ng=1 m=1
XMST1C start en_b start_b VDD sg13_lv_pmos w=0.15u l=40u ng=1 m=1
XMST2 start vbn VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1
XMST3 vbp start VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 m=1
XMSTOFF start en_b VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
XMPCT cmp_tail vbp VDD VDD sg13_lv_pmos w=4u l=4u ng=1 m=1
XMPCA cmp_a xin1 cmp_tail VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XMPCB cmp_out xin2 cmp_tail VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XMNCA cmp_a cmp_a VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XMNCB cmp_out cmp_a VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XMNCOFF cmp_out en_b VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
XMPK1 clk_b cmp_out VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 m=1
XMNK1 clk_b cmp_out VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 m=1
XMPK2 CLK clk_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNK2 CLK clk_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XRF10 xout1 rf1_1 VSS rhigh w=0.5u l=1353u m=1 b=0
XRF11 rf1_1 rf1_2 VSS rhigh w=0.5u l=1353u m=1 b=0
XRF12 rf1_2 rf1_3 VSS rhigh w=0.5u l=1353u m=1 b=0
XRF13 rf1_3 xin1 VSS rhigh w=0.5u l=1353u m=1 b=0
XRF20 xout2 rf2_1 VSS rhigh w=0.5u l=1353u m=1 b=0
XRF21 rf2_1 rf2_2 VSS rhigh w=0.5u l=1353u m=1 b=0
XRF22 rf2_2 rf2_3 VSS rhigh w=0.5u l=1353u m=1 b=0
XRF23 rf2_3 xin2 VSS rhigh w=0.5u l=1353u m=1 b=0
XRREF ref_res VSS VSS rhigh w=0.5u l=880u m=1 b=0
XRDA xout1 xout2 VSS rhigh w=0.5u l=1352u m=1 b=0
XRDB1 xout1 rdb_1 VSS rhigh w=0.5u l=150u m=1 b=0
XRDB2 rdb_2 xout2 VSS rhigh w=0.5u l=150u m=1 b=0
**** begin user architecture code


* bias state at start, from the supply
.nodeset v(vbp)={0.63*vdd} v(vbn)={0.235*vdd} v(vtail)={0.65*vdd} v(start_a)={0.9*vdd} v(start_b)={0.78*vdd}


**** end user architecture code
.ends
