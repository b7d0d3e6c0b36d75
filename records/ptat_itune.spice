* PTAT control source for ITUNE
.subckt ptat_itune vdd vss out
* Core: IP = VT ln(8) / R, the same law and resistor as the PTAT inside
* PERLOG, so that the control share of fc moves with rppd and C as the floor
* does. Delta-VBE of 1 and 8 npn13G2 units; PMOS units as in the IP's bias.

* P1: diode on Q2's collector; P2: IP into the Q1 diode
xp1 vg vg vdd vdd sg13_lv_pmos w=2u l=10u
xp2 nb vg vdd vdd sg13_lv_pmos w=2u l=10u
xq1 nb nb vss vss npn13G2 Nx=1 selft=0
* Q2: 8 separate units, 8x the area of Q1
xq2_1 vg nb ne vss npn13G2 Nx=1 selft=0
xq2_2 vg nb ne vss npn13G2 Nx=1 selft=0
xq2_3 vg nb ne vss npn13G2 Nx=1 selft=0
xq2_4 vg nb ne vss npn13G2 Nx=1 selft=0
xq2_5 vg nb ne vss npn13G2 Nx=1 selft=0
xq2_6 vg nb ne vss npn13G2 Nx=1 selft=0
xq2_7 vg nb ne vss npn13G2 Nx=1 selft=0
xq2_8 vg nb ne vss npn13G2 Nx=1 selft=0
* R: about 1.40 Mohm for IP = 9 ITUNE at the 1.6 kHz setting, 27 C
xr ne vss vss rppd w=0.5u l=75.1u b=35

* start-up: Ms lifts the Q1 diode off zero until Mch has charged Cs
xms nb su vdd vdd sg13_lv_pmos w=0.15u l=10u
xmch su vg vdd vdd sg13_lv_pmos w=2u l=10u
xcs su vss cap_cmim w=10u l=10u

* output: nine series units on vg give IP/9
xpo1 po1 vg vdd vdd sg13_lv_pmos w=2u l=10u
xpo2 po2 vg po1 vdd sg13_lv_pmos w=2u l=10u
xpo3 po3 vg po2 vdd sg13_lv_pmos w=2u l=10u
xpo4 po4 vg po3 vdd sg13_lv_pmos w=2u l=10u
xpo5 po5 vg po4 vdd sg13_lv_pmos w=2u l=10u
xpo6 po6 vg po5 vdd sg13_lv_pmos w=2u l=10u
xpo7 po7 vg po6 vdd sg13_lv_pmos w=2u l=10u
xpo8 po8 vg po7 vdd sg13_lv_pmos w=2u l=10u
xpo9 out vg po8 vdd sg13_lv_pmos w=2u l=10u
.ends ptat_itune
