.subckt ldo_droop_unit vin vss trip previous disarmed code_on droop_on drive_on

* delay from the unit below
* 45 kohm and 60 fF with the inverters give 2.9 ns at tt and 3.8 ns at ss 125 C, longer than the comparator's
* let-go, so at most one unit lands after VOUT is back above the trip
xrd previous late vss rppd w=0.5u l=84u
xcd late vss cap_cmim w=6.4u l=6.4u
xi1p late_n late vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xi1n late_n late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi2p ready late_n vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xi2n ready late_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* latch, set by trip and ready, cleared when disarmed or by the code's own bit
* hold_n = not ((trip and ready) or droop_on)
xsn1 hold_n trip s1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsn2 s1 ready vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsn3 hold_n droop_on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsp1 s2 trip vin vin sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xsp2 s2 ready vin vin sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xsp3 hold_n droop_on s2 vin sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* droop_on = not (hold_n or disarmed or code_on), so the reset wins over the set
xrn1 droop_on hold_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrn2 droop_on disarmed vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrn3 droop_on code_on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrp1 r1 disarmed vin vin sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=3.88u pd=3.88u
xrp2 r2 code_on r1 vin sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=3.88u pd=3.88u
xrp3 droop_on hold_n r2 vin sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=3.88u pd=3.88u

* drive_on = code_on or droop_on
xon1 drive_n code_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xon2 drive_n droop_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xop1 o1 code_on vin vin sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xop2 drive_n droop_on o1 vin sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xodp drive_on drive_n vin vin sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ the coarse driver's nand, about 20 fF, and the route
xodn drive_on drive_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
cdrive drive_on vss 20f
cdroop droop_on vss 5f
.ends

.subckt ldo_droop vin vss tap vref nb clk rel freeze force test_mode
+ code_on0 code_on1 code_on2 code_on3 code_on4 code_on5 code_on6 code_on7
+ droop_on0 droop_on1 droop_on2 droop_on3 droop_on4 droop_on5 droop_on6 droop_on7
+ drive_on0 drive_on1 drive_on2 drive_on3 drive_on4 drive_on5 drive_on6 drive_on7

* comparator on the tap, continuous in time
* tap is 0.8054 of VOUT, so it crosses vref at VOUT 0.745 V
* above is high while the tap is above vref
xmt tail nb vss vss sg13_lv_nmos w=1.6u l=2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ 0.8 of the bias branch, 4 uA at tt, the only current while idle
xmp da tap tail vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 2 um2 each, pair sigma about 3 mV at the tap; larger, its gate slows the tap
xmn above vref tail vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmla da da vin vin sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlb above da vin vin sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail boost while tripped
* three times the tail while below is high, so above swings back within a unit interval when VOUT recovers
xmtb boost nb vss vss sg13_lv_nmos w=3.2u l=2u ng=1 as=1.09p ad=1.09p ps=7.08u pd=7.08u
xmts tail below boost vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hysteresis
* once tripped, a twentieth more W/L on the vref side needs the tap a few mV above vref to let go
xmh hyst vref tail vss sg13_lv_nmos w=0.2u l=2u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xms above below hyst vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* second stage, below = not above with gain
* Its sink draws current only while below is high, so it costs nothing while idle. The sink is boosted with the
* tail, a little less, so the second stage still switches near the first stage's balance once tripped and a few mV
* of hysteresis remain at slow_hot.
xs2p below above vin vin sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2n below nb vss vss sg13_lv_nmos w=2.4u l=2u ng=1 as=0.816p ad=0.816p ps=5.68u pd=5.68u  $ 1.5 times the tail
xs2b sink_boost nb vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2s below below sink_boost vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* clean copies of below and high
xb1p high below vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xb1n high below vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* clear = freeze or force or test_mode, which end the arm state
xcn2 clear_n freeze vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcn3 clear_n force vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcn4 clear_n test_mode vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcp2 c2 freeze vin vin sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcp3 c3 force c2 vin sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcp4 clear_n test_mode c3 vin sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xclp clear clear_n vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcln clear clear_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* arm flop, set at a falling clk edge while high, cleared by clear
* d = high or armed; the master latch is open while clk is high and the slave takes it when clk falls
xkp clk_n clk vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xkn clk_n clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdn1 d_n high vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdn2 d_n armed vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdp1 dp high vin vin sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xdp2 d_n armed dp vin sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xdip d d_n vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdin d d_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* master: m follows d while clk is high, m_n = not (m and clear_n), so a clear stores a low
xtm1n d clk m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtm1p d clk_n m vin sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xma1 m_n m ma vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xma2 ma clear_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xma3 m_n m vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xma4 m_n clear_n vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmfp mf m_n vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak feedback
xmfn mf m_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtm2n mf clk_n m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtm2p mf clk m vin sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* slave: s follows m_n while clk is low, armed = not (s or clear)
xts1n m_n clk_n s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xts1p m_n clk s vin sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsa1 armed s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsa2 armed clear vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsa3 sa s vin vin sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xsa4 armed clear sa vin sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xsfp sf armed vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak feedback
xsfn sf armed vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xts2n sf clk s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xts2p sf clk_n s vin sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* power-up state
* VIN's ramp pulls s up and m down, so the flop wakes disarmed and no unit can be set before the first falling
* edge with VOUT above the trip
xcs s vin cap_cmim w=4u l=4u
xcm m vss cap_cmim w=4u l=4u

* release block, a falling-edge flop that takes rel and is set at once while rel is high
* A release clears the units and blocks new ones until the first falling edge after it has ended. It leaves the
* arm state alone, so the path acts again while MPA alone carries the load after the release.
xrip rel_n rel vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xrin rel_n rel vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* block master: r follows rel while clk is high, r_n = not (r or rel)
xtr1n rel clk r vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtr1p rel clk_n r vin sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xra1 r_n r vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xra2 r_n rel vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xra3 ra r vin vin sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xra4 r_n rel ra vin sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xrfp rf r_n vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak feedback
xrfn rf r_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtr2n rf clk_n r vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtr2p rf clk r vin sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* block slave: q follows r_n while clk is low, blocked = not (q and rel_n)
xtq1n r_n clk_n q vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtq1p r_n clk q vin sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xqa1 blocked q qa vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xqa2 qa rel_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xqa3 blocked q vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xqa4 blocked rel_n vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xqfp qf blocked vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak feedback
xqfn qf blocked vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtq2n qf clk q vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtq2p qf clk_n q vin sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* disarmed = not (armed and not blocked), and it clears every unit
xbip blocked_n blocked vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbin blocked_n blocked vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xan1 disarmed armed a1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ eight latches
xan2 a1 blocked_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xap1 disarmed armed vin vin sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xap2 disarmed blocked_n vin vin sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgp go disarmed vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgn go disarmed vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* trip = go and below
xtn1 trip_n go t1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xtn2 t1 below vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xtp1 trip_n go vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xtp2 trip_n below vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xtip trip trip_n vin vin sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ eight latches
xtin trip trip_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* units in thermometer order
* each unit waits for the one below it to be driven, by the code or by the droop, so the first new unit is the
* first one the code does not hold
xu0 vin vss trip vin disarmed code_on0 droop_on0 drive_on0 ldo_droop_unit
xu1 vin vss trip drive_on0 disarmed code_on1 droop_on1 drive_on1 ldo_droop_unit
xu2 vin vss trip drive_on1 disarmed code_on2 droop_on2 drive_on2 ldo_droop_unit
xu3 vin vss trip drive_on2 disarmed code_on3 droop_on3 drive_on3 ldo_droop_unit
xu4 vin vss trip drive_on3 disarmed code_on4 droop_on4 drive_on4 ldo_droop_unit
xu5 vin vss trip drive_on4 disarmed code_on5 droop_on5 drive_on5 ldo_droop_unit
xu6 vin vss trip drive_on5 disarmed code_on6 droop_on6 drive_on6 ldo_droop_unit
xu7 vin vss trip drive_on6 disarmed code_on7 droop_on7 drive_on7 ldo_droop_unit

* wire loads
cabove above vss 2f
cbelow below vss 2f
ctrip trip vss 30f
cdisarmed disarmed vss 30f
.ends
