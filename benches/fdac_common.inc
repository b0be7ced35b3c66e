* Frequency DAC bench supplies, codes and receivers

* Set a code with alter on the sources vf0 to vf6.

* supplies
vsup supply 0 {vdd}
rsup supply vdd 1
vsupd supplyd 0 {vddd}
rsupd supplyd vddd 1
vss vss 0 0

* reference current
* A fixed source stands in for the bias output, so the DAC is seen alone.
iref_f vdd iinf 0.2u

* code bits through kit buffers
vf0 f0logic 0 dc 0
xbuff0 f0 f0logic vddd vss sg13g2_buf_1
vf1 f1logic 0 dc 0
xbuff1 f1 f1logic vddd vss sg13g2_buf_1
vf2 f2logic 0 dc 0
xbuff2 f2 f2logic vddd vss sg13g2_buf_1
vf3 f3logic 0 dc 0
xbuff3 f3 f3logic vddd vss sg13g2_buf_1
vf4 f4logic 0 dc 0
xbuff4 f4 f4logic vddd vss sg13g2_buf_1
vf5 f5logic 0 dc 0
xbuff5 f5 f5logic vddd vss sg13g2_buf_1
vf6 f6logic 0 dc 0
xbuff6 f6 f6logic vddd vss sg13g2_buf_1

xfdac f6 f5 f4 f3 f2 f1 f0 iinf if0 if1 if2 ifa vdd vss fdac

* receiver diodes like an OTA iref input
vmif0 if0 dif0 0
xdif0 dif0 dif0 vss vss sg13_lv_nmos w=2u l=2u
cw_if0 if0 vss 10f ; wire load estimate
vmif1 if1 dif1 0
xdif1 dif1 dif1 vss vss sg13_lv_nmos w=2u l=2u
cw_if1 if1 vss 10f ; wire load estimate
vmif2 if2 dif2 0
xdif2 dif2 dif2 vss vss sg13_lv_nmos w=2u l=2u
cw_if2 if2 vss 10f ; wire load estimate
vmifa ifa difa 0
xdifa difa difa vss vss sg13_lv_nmos w=2u l=2u
cw_ifa ifa vss 10f ; wire load estimate
