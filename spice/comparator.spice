* Detector comparator

.subckt comparator inp inn clk en out vdd vss

* clock and enable inverters
xclkp clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xclkn clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u
xenp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* preamplifier tail, on while enabled
* The preamplifier runs continuously and is never clocked, so its tail and its input
* channels do not move at a strobe and no charge is kicked into the lowpass.
xtail tail enb vdd vdd sg13_lv_pmos w=0.5u l=16u

* input pair
* PMOS, because the input sits at 0.2 to 0.45 V, too low for an NMOS pair at ss.
xinp fp inp tail vdd sg13_lv_pmos w=16u l=1u
xinn fn inn tail vdd sg13_lv_pmos w=16u l=1u

* preamplifier loads
* Diodes with a cross-coupled pair of 0.8 of their width give a gain near 10 and hold fp
* and fn one NMOS threshold up, where the latch inputs conduct. With half the width the
* gain was 3.5, and state left in the latch decided 20 uV inputs wrongly at slow_cold.
* The 20% left to the diodes is far more than the mismatch of the loads, so the
* preamplifier itself never latches.
xldp fp fp vss vss sg13_lv_nmos w=1u l=8u
xldn fn fn vss vss sg13_lv_nmos w=1u l=8u
xlxp fp fn vss vss sg13_lv_nmos w=0.8u l=8u
xlxn fn fp vss vss sg13_lv_nmos w=0.8u l=8u

* latch
* An NMOS StrongARM driven by the preamplifier, whose low output impedance absorbs the
* latch kick before it reaches the pair.
xlina ma fp foot vss sg13_lv_nmos w=8u l=2u
xlinb mb fn foot vss sg13_lv_nmos w=8u l=2u
xlatna la lb ma vss sg13_lv_nmos w=2u l=0.5u
xlatnb lb la mb vss sg13_lv_nmos w=2u l=0.5u
xlatpa la lb vdd vdd sg13_lv_pmos w=2u l=0.5u
xlatpb lb la vdd vdd sg13_lv_pmos w=2u l=0.5u

* latch footer
* Long NMOS leak more than short ones at ff 85 C, so a short footer blocks the leakage
* of the latch inputs while clk is low.
xfoot foot clk vss vss sg13_lv_nmos w=4u l=0.13u

* latch precharge while clk is low
xpcla la clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xpclb lb clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xpcma ma clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xpcmb mb clk vdd vdd sg13_lv_pmos w=1u l=0.13u

* latch output inverters
* Equal loads on la and lb, whatever state the SR latch holds.
xinvpa sa la vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvna sa la vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvpb sb lb vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvnb sb lb vss vss sg13_lv_nmos w=0.5u l=0.13u

* SR latch, NOR pair
* la falls when inp is below inn, lb when inp is above.
xlqpa lqm sa vdd vdd sg13_lv_pmos w=1u l=0.13u
xlqpb latchq latchqb lqm vdd sg13_lv_pmos w=1u l=0.13u
xlqna latchq sa vss vss sg13_lv_nmos w=0.5u l=0.13u
xlqnb latchq latchqb vss vss sg13_lv_nmos w=0.5u l=0.13u
xlbpa lbm sb vdd vdd sg13_lv_pmos w=1u l=0.13u
xlbpb latchqb latchq lbm vdd sg13_lv_pmos w=1u l=0.13u
xlbna latchqb sb vss vss sg13_lv_nmos w=0.5u l=0.13u
xlbnb latchqb latchq vss vss sg13_lv_nmos w=0.5u l=0.13u

* output driver
xoutp out latchqb vdd vdd sg13_lv_pmos w=1u l=0.13u
xoutn out latchqb vss vss sg13_lv_nmos w=0.5u l=0.13u

* wire load estimate
cw_clkb clkb vss 2f
cw_enb enb vss 2f
cw_tail tail vss 2f
cw_fp fp vss 2f
cw_fn fn vss 2f
cw_ma ma vss 2f
cw_mb mb vss 2f
cw_foot foot vss 2f
cw_la la vss 2f
cw_lb lb vss 2f
cw_sa sa vss 2f
cw_sb sb vss 2f
cw_lqm lqm vss 2f
cw_lbm lbm vss 2f
cw_latchq latchq vss 2f
cw_latchqb latchqb vss 2f

.ends comparator
