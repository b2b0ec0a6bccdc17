* Crystal pin load

* Junction cards of the kit's dantenna and dpantenna, taken from diodes.lib
* with tt removed. The kit's 0.7 us transit time stalls a large-swing
* transient at "timestep too small" when a pin dips below VSS.
.model pin_ndiode_area D (tnom=27 is=2.315E-019 n=1.009 ik=1.434E-007 rs=2.193E+005 cj0=9.371E-016
+ m=0.3036 vj=0.696 fc=0.5 bv=11.64 ibv=3.458E-007 tcv=0.001 nbv=48.9 isr=7.413E-019 xti=5.039
+ trs=0 trs2=0)
.model pin_ndiode_perimeter D (tnom=27 is=3.851E-021 n=1.022 rs=1.688E+006 ik=7.838E-008 isr=1.011E-017
+ xti=3 bv=31.86 ibv=6.115E-014 nbv=112.1 cj=1.821E-017 m=0.01923 vj=0.598)
.model pin_ndiode_corner D (tnom=27 is=6.502E-021 n=1 rs=4.857E+005 ik=1E-006 isr=0 xti=3 bv=11.64
+ ibv=3.458E-007 cj=0 m=0.5 vj=0.7)
.model pin_pdiode_area D (tnom=27 is=8.569E-020 n=1.003 ik=2.957E-007 rs=1.728E+005 cj=8.252E-016
+ m=0.3171 vj=0.6628 fc=0.5 bv=12.14 ibv=1E-006 tcv=0.001 nbv=11.85 isr=2.421E-019 xti=4.56
+ trs=0 trs2=0)
.model pin_pdiode_perimeter D (tnom=27 is=1.186E-020 n=1.006 rs=1.577E+006 ik=2.158E-008 isr=7.211E-018
+ xti=4.118 bv=27.26 ibv=1.832E-011 nbv=32.47 cj=3.657E-017 m=0.1512 vj=0.5241)
.model pin_pdiode_corner D (tnom=27 is=6.965E-021 n=1 rs=4.734E+005 ik=1.19E-008 isr=0 xti=3 cj=0
+ m=0.5 vj=0.7)

* Antenna diode of 1.26 um by 27.78 um
* The kit scales its cards by (l*w)/1p, (l+w)/0.5u and 4 corners, which
* gives these factors for the diodes of its DCN and DCP cells.
.param pin_diode_area = 35.0028
.param pin_diode_perimeter = 58.08
.param pin_diode_corners = 4

* N+ to p-well, anode on the ground side
.subckt pin_ndiode anode cathode
D1 anode cathode pin_ndiode_area area={pin_diode_area}
D2 anode cathode pin_ndiode_perimeter area={pin_diode_perimeter}
D3 anode cathode pin_ndiode_corner area={pin_diode_corners}
.ends pin_ndiode

* P+ to n-well, cathode on the supply
.subckt pin_pdiode anode cathode
D1 anode cathode pin_pdiode_area area={pin_diode_area}
D2 anode cathode pin_pdiode_perimeter area={pin_diode_perimeter}
D3 anode cathode pin_pdiode_corner area={pin_diode_corners}
.ends pin_pdiode

* Board capacitance of each pin, 0.5 pF to 2.0 pF; a deck sets board after
* this file, or cboard on one instance
.param board = 1.0p

* Two diodes to each rail as in the kit's DCN and DCP cells, then pad and board
.subckt pin_load pin vdd vss cboard={board}
Xn0 vss pin pin_ndiode
Xn1 vss pin pin_ndiode
Xp0 pin vdd pin_pdiode
Xp1 pin vdd pin_pdiode
Cpad pin vss 50f
Cboard pin vss {cboard}
.ends pin_load
