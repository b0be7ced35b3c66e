* dulcet analog top

.subckt dulcet_analog vdd vddd vss inp inn refp refn bpp bpn lpp lpn clk
+ d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0
+ d_bias_en d_cal_en d_sel_q d_swap d_fall d_cmp_en d_sin d_sh d_s1 d_s2 cmp_out

* codes and controls from the logic
xbf6 f6 d_f6 vddd vss sg13g2_buf_1
xbf5 f5 d_f5 vddd vss sg13g2_buf_1
xbf4 f4 d_f4 vddd vss sg13g2_buf_1
xbf3 f3 d_f3 vddd vss sg13g2_buf_1
xbf2 f2 d_f2 vddd vss sg13g2_buf_1
xbf1 f1 d_f1 vddd vss sg13g2_buf_1
xbf0 f0 d_f0 vddd vss sg13g2_buf_1
xbq5 q5 d_q5 vddd vss sg13g2_buf_1
xbq4 q4 d_q4 vddd vss sg13g2_buf_1
xbq3 q3 d_q3 vddd vss sg13g2_buf_1
xbq2 q2 d_q2 vddd vss sg13g2_buf_1
xbq1 q1 d_q1 vddd vss sg13g2_buf_1
xbq0 q0 d_q0 vddd vss sg13g2_buf_1
xben bias_en d_bias_en vddd vss sg13g2_buf_1
xbcal cal_en d_cal_en vddd vss sg13g2_buf_1
xbsel sel_q d_sel_q vddd vss sg13g2_buf_1
xbswp swap d_swap vddd vss sg13g2_buf_1
xbsin sin d_sin vddd vss sg13g2_buf_1
xbsh sh d_sh vddd vss sg13g2_buf_1
xbs1 s1 d_s1 vddd vss sg13g2_buf_1
xbs2 s2 d_s2 vddd vss sg13g2_buf_1

* comparator clock on the rising edge, or the falling edge in the second Q pass
* d_fall and d_cmp_en change only while clk is low.
xcx clk_edge clk d_fall vddd vss sg13g2_xor2_1
xcg cmp_clk clk_edge d_cmp_en vddd vss sg13g2_and2_1

* decision back to the logic
xbcmp cmp_out cmp vddd vss sg13g2_buf_1

* bias and converters
xbias bias_en vdd vss vcm ifdac iqdac imix bias
xfdac f6 f5 f4 f3 f2 f1 f0 ifdac if0 if1 if2 ifa vdd vss fdac
xqdac q5 q4 q3 q2 q1 q0 iqdac igq igb vdd vss qdac

* signal path
xinsel inp inn thp thn t1p t1n t2p t2n sin sh s1 s2 finp finn vdd vss insel
* The core is held as its schematic here, because a whole-circuit run on its extraction
* does not fit CI. Its wiring on BP, LP and X comes from the extraction.
xcore finp finn bpp bpn bpp bpn lpp lpn lpp lpn xp xn xp xn xp xn
+ if0 if1 if2 ifa igq igb vcm vdd vss biquad_net
xwires bpp bpn lpp lpn xp xn vss core_wires

* detector
xdiv refp refn cal_en thp thn t1p t1n t2p t2n t4p t4n vdd vss refdiv
xdsel lpp lpn bpp bpn t4p t4n sel_q linp linn vdd vss detsel
xmix linp linn refp refn swap imix cal_en mixp mixn vdd vss mixer
xlpf mixp mixn lpfp lpfn vss lpf
xcmp lpfp lpfn cmp_clk cal_en cmp vdd vss comparator

* supply decoupling
* The comparator draws its supply in ns pulses at every strobe, and without local charge the
* supply node through the package resistance is too stiff for the transient to converge.
xdecap vdd vss cap_cmim w=81.6u l=81.6u ; 10 pF
xdecapd vddd vss cap_cmim w=36.5u l=36.5u ; 2 pF

* wire load estimate
cw_finp finp vss 10f
cw_finn finn vss 10f
cw_thp thp vss 10f
cw_thn thn vss 10f
cw_t1p t1p vss 10f
cw_t1n t1n vss 10f
cw_t2p t2p vss 10f
cw_t2n t2n vss 10f
cw_t4p t4p vss 10f
cw_t4n t4n vss 10f
cw_linp linp vss 10f
cw_linn linn vss 10f
cw_mixp mixp vss 10f
cw_mixn mixn vss 10f
cw_lpfp lpfp vss 10f
cw_lpfn lpfn vss 10f
cw_if0 if0 vss 10f
cw_if1 if1 vss 10f
cw_if2 if2 vss 10f
cw_ifa ifa vss 10f
cw_igq igq vss 10f
cw_igb igb vss 10f
cw_vcm vcm vss 10f
cw_imix imix vss 10f
cw_cclk cmp_clk vss 10f
cw_cmp cmp vss 10f

.ends dulcet_analog
