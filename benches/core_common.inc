* Core bench supplies, codes, bias and converters

* Set the codes with the fcode and qcode parameters, one alterparam line each.

* supplies
vsup supply 0 {vdd}
rsup supply vdd 1
vsupd supplyd 0 {vddd}
rsupd supplyd vddd 1
vss vss 0 0

* enable and code bits through kit buffers
ven enlogic vss {vddd}
xben en enlogic vddd vss sg13g2_buf_1
vf6 lf6 vss {vddd*(floor(fcode/64) - 2*floor(fcode/128))}
vf5 lf5 vss {vddd*(floor(fcode/32) - 2*floor(fcode/64))}
vf4 lf4 vss {vddd*(floor(fcode/16) - 2*floor(fcode/32))}
vf3 lf3 vss {vddd*(floor(fcode/8) - 2*floor(fcode/16))}
vf2 lf2 vss {vddd*(floor(fcode/4) - 2*floor(fcode/8))}
vf1 lf1 vss {vddd*(floor(fcode/2) - 2*floor(fcode/4))}
vf0 lf0 vss {vddd*(fcode - 2*floor(fcode/2))}
xbf6 f6 lf6 vddd vss sg13g2_buf_1
xbf5 f5 lf5 vddd vss sg13g2_buf_1
xbf4 f4 lf4 vddd vss sg13g2_buf_1
xbf3 f3 lf3 vddd vss sg13g2_buf_1
xbf2 f2 lf2 vddd vss sg13g2_buf_1
xbf1 f1 lf1 vddd vss sg13g2_buf_1
xbf0 f0 lf0 vddd vss sg13g2_buf_1
vq5 lq5 vss {vddd*(floor(qcode/32) - 2*floor(qcode/64))}
vq4 lq4 vss {vddd*(floor(qcode/16) - 2*floor(qcode/32))}
vq3 lq3 vss {vddd*(floor(qcode/8) - 2*floor(qcode/16))}
vq2 lq2 vss {vddd*(floor(qcode/4) - 2*floor(qcode/8))}
vq1 lq1 vss {vddd*(floor(qcode/2) - 2*floor(qcode/4))}
vq0 lq0 vss {vddd*(qcode - 2*floor(qcode/2))}
xbq5 q5 lq5 vddd vss sg13g2_buf_1
xbq4 q4 lq4 vddd vss sg13g2_buf_1
xbq3 q3 lq3 vddd vss sg13g2_buf_1
xbq2 q2 lq2 vddd vss sg13g2_buf_1
xbq1 q1 lq1 vddd vss sg13g2_buf_1
xbq0 q0 lq0 vddd vss sg13g2_buf_1

* bias and converters
xbias en vdd vss vcm ifdac iqdac imix bias
xfdac f6 f5 f4 f3 f2 f1 f0 ifdac if0 if1 if2 ifa vdd vss fdac
xqdac q5 q4 q3 q2 q1 q0 iqdac igq igb vdd vss qdac
xdmix imix imix vss vss sg13_lv_nmos w=2u l=2u
