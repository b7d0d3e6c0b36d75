* PTAT bias generator
.subckt ptat vdd vss en itune vbp vbn vpn vnn enb
* An NMOS unit (w=2u l=10u) reads about 3.6% more per 100 mV of VDS, so the
* NMOS references hold their unit at VDS = VGS + VBE and the copies inside the
* cell are cascoded onto their input's VDS; a consumer unit whose drain sits
* elsewhere reads off by that slope (blk_ptat: ipn_na)

* ---- enable inverter: static current is leakage only ----------------------
* minimum devices: enb drives one small switch gate; l=0.13u NMOS leaks least
xmpi enb en vdd vdd sg13_lv_pmos w=0.3u l=2u
xmni enb en vss vss sg13_lv_nmos w=0.15u l=0.13u

* ---- delta-VBE core --------------------------------------------------------
* P1: diode on the Q2 collectors (never on a VBE); unit size so that a
* consumer unit on vbp copies IP 1:1; W*L 20 um2: about 2 % sigma between
* P1 and P2, which moves IP by about 1 %
xp1 vbp vbp vdd vdd sg13_lv_pmos w=2u l=10u
* P2: IP into the Q1 diode (VSD = vdd - VBE >= 0.5 V at 1.2 V, 0 C)
xp2 nb  vbp vdd vdd sg13_lv_pmos w=2u l=10u
* Q1: 4 separate unit instances, diode-connected, 7.5 nA each at 27 C
xq1_1 nb nb vss vss npn13G2 Nx=1 selft=0
xq1_2 nb nb vss vss npn13G2 Nx=1 selft=0
xq1_3 nb nb vss vss npn13G2 Nx=1 selft=0
xq1_4 nb nb vss vss npn13G2 Nx=1 selft=0
* Q2: 32 separate unit instances at 8x the area: dVBE = VT ln(8) over R;
* separate instances so that the 10 % per-instance area draws average (R7)
xq2_01 vbp nb ne vss npn13G2 Nx=1 selft=0
xq2_02 vbp nb ne vss npn13G2 Nx=1 selft=0
xq2_03 vbp nb ne vss npn13G2 Nx=1 selft=0
xq2_04 vbp nb ne vss npn13G2 Nx=1 selft=0
xq2_05 vbp nb ne vss npn13G2 Nx=1 selft=0
xq2_06 vbp nb ne vss npn13G2 Nx=1 selft=0
xq2_07 vbp nb ne vss npn13G2 Nx=1 selft=0
xq2_08 vbp nb ne vss npn13G2 Nx=1 selft=0
xq2_09 vbp nb ne vss npn13G2 Nx=1 selft=0
xq2_10 vbp nb ne vss npn13G2 Nx=1 selft=0
xq2_11 vbp nb ne vss npn13G2 Nx=1 selft=0
xq2_12 vbp nb ne vss npn13G2 Nx=1 selft=0
xq2_13 vbp nb ne vss npn13G2 Nx=1 selft=0
xq2_14 vbp nb ne vss npn13G2 Nx=1 selft=0
xq2_15 vbp nb ne vss npn13G2 Nx=1 selft=0
xq2_16 vbp nb ne vss npn13G2 Nx=1 selft=0
xq2_17 vbp nb ne vss npn13G2 Nx=1 selft=0
xq2_18 vbp nb ne vss npn13G2 Nx=1 selft=0
xq2_19 vbp nb ne vss npn13G2 Nx=1 selft=0
xq2_20 vbp nb ne vss npn13G2 Nx=1 selft=0
xq2_21 vbp nb ne vss npn13G2 Nx=1 selft=0
xq2_22 vbp nb ne vss npn13G2 Nx=1 selft=0
xq2_23 vbp nb ne vss npn13G2 Nx=1 selft=0
xq2_24 vbp nb ne vss npn13G2 Nx=1 selft=0
xq2_25 vbp nb ne vss npn13G2 Nx=1 selft=0
xq2_26 vbp nb ne vss npn13G2 Nx=1 selft=0
xq2_27 vbp nb ne vss npn13G2 Nx=1 selft=0
xq2_28 vbp nb ne vss npn13G2 Nx=1 selft=0
xq2_29 vbp nb ne vss npn13G2 Nx=1 selft=0
xq2_30 vbp nb ne vss npn13G2 Nx=1 selft=0
xq2_31 vbp nb ne vss npn13G2 Nx=1 selft=0
xq2_32 vbp nb ne vss npn13G2 Nx=1 selft=0
* R: dVBE / IP = 55.1 mV / 30 nA = 1.83 Mohm (NF 1.018 included, probe);
* rppd 260 ohm/sq, w=0.5u: leff = 36 x 99.2u + 35 bends = 3597 um, about
* 7100 sq; trimmed on blk_ptat at tt to IP = 30.0 nA (base currents included)
xr ne vss vss rppd w=0.5u l=99.2u b=35
* off: vbp to vdd and the Q1/Q2 bases to vss while en is low. Without Mnb
* the leakage into nb (P2, Ms) sets the loop at a low level with 8x gain:
* 0.8 nA from vdd at ff 70 C. PMOS l=2u: 26 pA off at ff 70 C (l=0.13u leaked
* 0.44 nA onto the output). Mnb: two minimum NMOS in series, about 0.1 nA
* out of nb at ff 70 C when off (0.3 % of IP)
xpoffp vbp en vdd vdd sg13_lv_pmos w=0.3u l=2u
xmnb1 nb  enb nbs vss sg13_lv_nmos w=0.15u l=0.13u
xmnb2 nbs enb vss vss sg13_lv_nmos w=0.15u l=0.13u

* ---- start-up --------------------------------------------------------------
* After the ramp, or en rising, su sits at 0 V: Ms injects into the Q1 diode
* and lifts the loop off zero; the loop's IP copy Mch then charges Cs until su
* reaches vdd and Ms is off for good. Once on, the branch carries only the
* off leakage of Msr through Mch: 7 pA tt, 0.3 nA fast_hot.
* Without Ms the loop stays at zero (IP 0.04 nA at tt after 2 ms; it leaks
* itself on only at fast_hot). IP settles 60-70 us after the ramp starts:
* the vbp node (20 consumers and the 30-unit In0 stack, several pF) slews
* at Q2's current; Ms's kick (about 0.6 uA during the ramp) does not help it.
* Mse: series switch so that Ms is dead while en is low (su is reset then)
xmse sus enb vdd vdd sg13_lv_pmos w=0.3u l=2u
* Ms: long and narrow to bound the kick
xms  nb su sus vdd sg13_lv_pmos w=0.15u l=10u
* Mch: a unit copy of IP charges Cs (150 fF to 1.2 V in about 6 us at IP)
xmch su vbp vdd vdd sg13_lv_pmos w=2u l=10u
xcs  su vss cap_cmim w=10u l=10u
* Msr: resets su while en is low; minimum size for least leakage when off
xmsr su enb vss vss sg13_lv_nmos w=0.15u l=0.13u

* ---- vbn: NMOS reference, its unit at VDS = VGS + VBE ---------------------
* P3: unit copy of IP into the reference drain xbn
xp3  xbn vbp vdd vdd sg13_lv_pmos w=2u l=10u
* N3: the reference unit; its drain sits at vbn + VBE(Q3), near a consumer's
xn3  xbn vbn vss vss sg13_lv_nmos w=2u l=10u
* Q3: emitter follower closes the loop (base current IP/beta, beta ~ 350);
* its collector switch Mf3 (on with en) keeps it from running off C3 when
* en falls
xq3  cf3 xbn vbn vss npn13G2 Nx=1 selft=0
xmf3 cf3 enb vdd vdd sg13_lv_pmos w=0.3u l=2u
* N3f: the follower's load, a unit diode on vbn (about 0.8 IP)
xn3f vbn vbn vss vss sg13_lv_nmos w=2u l=10u
* C3: dominant pole at xbn: gm(N3)/C3 well below gm(Q3)/C(vbn) with the
* 10 consumer gates on vbn. 1.35 pF: a 1 nA step into xbn settles with no
* overshoot at tt, slow_cold, fast_hot; 0.1 pF rang 31 %, 0.34 pF 7-10 %
xc3  xbn vss cap_cmim w=30u l=30u
* off: vbn to vss while en is low
xnoffb vbn enb vss vss sg13_lv_nmos w=0.15u l=0.13u

* ---- In = In0 + Ictl, summed on the ITUNE input diode ---------------------
* In0 = 0.30 IP from three strings of ten series PMOS units on vbp: a ratio
* of unit devices (3 in parallel / 10 in series), no length scaling; 30 units
* (600 um2) average 30 mismatch draws. PMOS, not NMOS: a series NMOS stack is
* no ratio in this kit (3 x 10 gave 0.23), a PMOS stack is (0.299, probe).
* In0 enters the ITUNE input diode with the host's Ictl, so the input never
* runs below In0 (9 nA): its copy never works at VGS ~ 0, where the first cut
* (separate In0 and Ictl copies) leaked 0.2 nA at ff 70 C (-4.7 % at 3.3 nA).
xp0a01 p0a1 vbp vdd  vdd sg13_lv_pmos w=2u l=10u
xp0a02 p0a2 vbp p0a1 vdd sg13_lv_pmos w=2u l=10u
xp0a03 p0a3 vbp p0a2 vdd sg13_lv_pmos w=2u l=10u
xp0a04 p0a4 vbp p0a3 vdd sg13_lv_pmos w=2u l=10u
xp0a05 p0a5 vbp p0a4 vdd sg13_lv_pmos w=2u l=10u
xp0a06 p0a6 vbp p0a5 vdd sg13_lv_pmos w=2u l=10u
xp0a07 p0a7 vbp p0a6 vdd sg13_lv_pmos w=2u l=10u
xp0a08 p0a8 vbp p0a7 vdd sg13_lv_pmos w=2u l=10u
xp0a09 p0a9 vbp p0a8 vdd sg13_lv_pmos w=2u l=10u
xp0a10 itune  vbp p0a9 vdd sg13_lv_pmos w=2u l=10u
xp0b01 p0b1 vbp vdd  vdd sg13_lv_pmos w=2u l=10u
xp0b02 p0b2 vbp p0b1 vdd sg13_lv_pmos w=2u l=10u
xp0b03 p0b3 vbp p0b2 vdd sg13_lv_pmos w=2u l=10u
xp0b04 p0b4 vbp p0b3 vdd sg13_lv_pmos w=2u l=10u
xp0b05 p0b5 vbp p0b4 vdd sg13_lv_pmos w=2u l=10u
xp0b06 p0b6 vbp p0b5 vdd sg13_lv_pmos w=2u l=10u
xp0b07 p0b7 vbp p0b6 vdd sg13_lv_pmos w=2u l=10u
xp0b08 p0b8 vbp p0b7 vdd sg13_lv_pmos w=2u l=10u
xp0b09 p0b9 vbp p0b8 vdd sg13_lv_pmos w=2u l=10u
xp0b10 itune  vbp p0b9 vdd sg13_lv_pmos w=2u l=10u
xp0c01 p0c1 vbp vdd  vdd sg13_lv_pmos w=2u l=10u
xp0c02 p0c2 vbp p0c1 vdd sg13_lv_pmos w=2u l=10u
xp0c03 p0c3 vbp p0c2 vdd sg13_lv_pmos w=2u l=10u
xp0c04 p0c4 vbp p0c3 vdd sg13_lv_pmos w=2u l=10u
xp0c05 p0c5 vbp p0c4 vdd sg13_lv_pmos w=2u l=10u
xp0c06 p0c6 vbp p0c5 vdd sg13_lv_pmos w=2u l=10u
xp0c07 p0c7 vbp p0c6 vdd sg13_lv_pmos w=2u l=10u
xp0c08 p0c8 vbp p0c7 vdd sg13_lv_pmos w=2u l=10u
xp0c09 p0c9 vbp p0c8 vdd sg13_lv_pmos w=2u l=10u
xp0c10 itune  vbp p0c9 vdd sg13_lv_pmos w=2u l=10u
* Input: stacked diodes Mk over Mi; the copy Mc, under the cascode Mcc, sees
* the VDS of Mi, so the 1:1 copy holds at any vpn (an NMOS copy at vpn
* against a plain diode would read 8 % high). No enable device in the input
* path: it conducts the host's current whatever en is.
* Mi, Mc: W/L = 1/40 keeps VGS above 4 VT at 9 nA, ff 70 C (a unit sits at
* 2 VT there and the copy erred 7 %); W*L 160 um2 for a copy sigma near 1 %
* (20 fixed-seed mismatch runs: In - In0 against Ictl 2.3 % sigma at 40 um2,
* 1.7 % at 160 um2, the rest from the vpn diode against its consumer unit).
* Mk, Mcc: cascode pair, unit size (their match sets only Mc's VDS); the pin
* sits at VGS(Mi) + VGS(Mk), about 0.7 V at 110 nA, ss, 0 C.
xmk  itune itune ia  vss sg13_lv_nmos w=2u l=10u
xmi  ia    ia    vss vss sg13_lv_nmos w=2u l=80u
xmc  iy    ia    vss vss sg13_lv_nmos w=2u l=80u
xmcc isw   itune iy  vss sg13_lv_nmos w=2u l=10u
* switch: stops the copy (it would draw the host's Ictl from vdd) while en is
* low; minimum size for least leakage
xmsw vpn   en    isw vss sg13_lv_nmos w=0.15u l=0.13u

* ---- vpn: the In sum -------------------------------------------------------
* P4: unit diode carrying In = In0 + Ictl (sits on NMOS drains, not on a VBE)
xp4  vpn vpn vdd vdd sg13_lv_pmos w=2u l=10u
xpoffn vpn en vdd vdd sg13_lv_pmos w=0.3u l=2u

* ---- vnn: NMOS reference for In, as for vbn ---------------------------------
* P5: unit copy of In; N5: the reference unit at VDS = vnn + VBE(Q5)
xp5  xnn vpn vdd vdd sg13_lv_pmos w=2u l=10u
xn5  xnn vnn vss vss sg13_lv_nmos w=2u l=10u
xq5  cf5 xnn vnn vss npn13G2 Nx=1 selft=0
xmf5 cf5 enb vdd vdd sg13_lv_pmos w=0.3u l=2u
* N5f: the follower's load is a fixed unit on vbn (about 0.8 IP), so that
* VBE(Q5) does not grow with In and xnn moves only with VGS(N5)
xn5f vnn vbn vss vss sg13_lv_nmos w=2u l=10u
* C5: as C3 (a 0.3 nA step into xnn at ITUNE 0 settles without overshoot)
xc5  xnn vss cap_cmim w=30u l=30u
xnoffn vnn enb vss vss sg13_lv_nmos w=0.15u l=0.13u

* ---- estimated wire loads: 5 fF a net until drawn -------------------------
* (inner nodes of series stacks are shared diffusion and get none)
cwenb  enb   vss 5f
cwvbp  vbp   vss 5f
cwnb   nb    vss 5f
cwne   ne    vss 5f
cwsus  sus   vss 5f
cwsu   su    vss 5f
cwxbn  xbn   vss 5f
cwcf3  cf3   vss 5f
cwvbn  vbn   vss 5f
cwit   itune vss 5f
cwia   ia    vss 5f
cwiy   iy    vss 5f
cwisw  isw   vss 5f
cwvpn  vpn   vss 5f
cwxnn  xnn   vss 5f
cwcf5  cf5   vss 5f
cwvnn  vnn   vss 5f
.ends ptat
