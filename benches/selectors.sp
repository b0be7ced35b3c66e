reference divider, input selector and detector selector at 1 MHz

.param pen=1 psin=0 psh=0 ps1=0 ps2=0 pselq=1

* supplies
vsup supply 0 {vdd}
rsup supply vdd 1
vsupd supplyd 0 {vddd}
rsupd supplyd vddd 1
vss vss 0 0
vcmsrc vcm vss {vdd/2}

* reference, 50 mV peak a side in antiphase through 1 kOhm
vrefp refsrcp vss dc {vdd/2} ac 0.05
vrefn refsrcn vss dc {vdd/2} ac 0.05 180
rrefp refsrcp refp 1k
rrefn refsrcn refn 1k

* signal pins through 1 kOhm
vinp insrcp vss dc {vdd/2} ac 0.05
vinn insrcn vss dc {vdd/2} ac 0.05 180
rinp insrcp inp 1k
rinn insrcn inn 1k

* logic through kit buffers
* Static levels are enough, because every run is an operating point or an AC run.
ven enlogic 0 dc {vddd*pen}
xbufen en enlogic vddd vss sg13g2_buf_1
vsin sinlogic 0 dc {vddd*psin}
xbufsin selin sinlogic vddd vss sg13g2_buf_1
vsh shlogic 0 dc {vddd*psh}
xbufsh selh shlogic vddd vss sg13g2_buf_1
vs1 s1logic 0 dc {vddd*ps1}
xbufs1 sel1 s1logic vddd vss sg13g2_buf_1
vs2 s2logic 0 dc {vddd*ps2}
xbufs2 sel2 s2logic vddd vss sg13g2_buf_1
vselq selqlogic 0 dc {vddd*pselq}
xbufselq selq selqlogic vddd vss sg13g2_buf_1

* divider
xdiv refp refn en thp thn t1p t1n t2p t2n t4p t4n vdd vss refdiv

* input selector into the first transconductor
xin inp inn thp thn t1p t1n t2p t2n selin selh sel1 sel2 fip fin vdd vss insel
iref vdd irefnode 0.3625u
xg0 fip fin o1 o2 irefnode vcm vdd vss ota rdeg=16 wpair=20
co1 o1 vss 4p
co2 o2 vss 4p
ro1 o1 vcm 10meg
ro2 o2 vcm 10meg

* second input selector for on-resistance, inputs at VCM and 10 nA into each output
xron vcm vcm vcm vcm vcm vcm vcm vcm selin selh sel1 sel2 ronp ronn vdd vss insel
irp vss ronp 10n
irn vss ronn 10n

* filter nodes as admittance probes, BP and LP in quadrature
vbpp bpp vss dc {vdd/2} ac 0
vbpn bpn vss dc {vdd/2} ac 0 180
vlpp lpp vss dc {vdd/2} ac 0 -90
vlpn lpn vss dc {vdd/2} ac 0 90

* detector selector into a stand-in for the mixer pair
xds lpp lpn bpp bpn t4p t4n selq mixp mixn vdd vss detsel
vmixs mixs vss 0.3
xmixp mixs mixp mixs vss sg13_lv_nmos w=3.5u l=0.5u
xmixn mixs mixn mixs vss sg13_lv_nmos w=3.5u l=0.5u

.control
set num_threads=1
let failed = 0
let omega = 2*pi*1e6
let rons = vector(4)
let lags = vector(4)
let taplags = vector(4)
let ratios = vector(4)
let loads = vector(4)
let targets = vector(4)
let targets[0] = 1/40
let targets[1] = 1/20
let targets[2] = 1/10
let targets[3] = 1/5
let cnodes = vector(8)
let offdc = -1
let offac = -1
let dlags = vector(3)

* step through the insel paths (signal pins, T-half, T1, T2) with the detector on T4
* Amplitudes and phases come from single-point AC runs at 1 MHz.
let path = 0
while path < 4
  let const.rons[path] = -1
  let const.lags[path] = -999
  alterparam psin = 0
  alterparam psh = 0
  alterparam ps1 = 0
  alterparam ps2 = 0
  if path = 0
    alterparam psin = 1
  end
  if path = 1
    alterparam psh = 1
  end
  if path = 2
    alterparam ps1 = 1
  end
  if path = 3
    alterparam ps2 = 1
  end
  reset

  op
  let rpos = (v(ronp)-v(vcm))/10n
  let rneg = (v(ronn)-v(vcm))/10n
  let const.rons[path] = (rpos+rneg+abs(rpos-rneg))/2
  if path = 0
    let o1v = v(o1)
    let o2v = v(o2)
    let vcmv = v(vcm)
    let tailv = v(xg0.xcell.sp)
    let supplyua = -i(vsup)*1e6
    echo "selectors: ota operating point, outputs $&o1v V and $&o2v V against VCM $&vcmv V, tail node $&tailv V, supply $&supplyua uA"
    if abs(o1v-vcmv) > 0.1 or abs(o2v-vcmv) > 0.1 or tailv < 0.05
      echo "selectors: ota operating point is off"
      let const.failed = failed + 1
    end
  end
  destroy all

  ac lin 1 1meg 1meg
  let refdiff = v(refp)-v(refn)
  let out = v(fip)-v(fin)
  if path = 0
    let source = v(inp)-v(inn)
    let const.ratios[3] = abs(v(t4p)-v(t4n))/abs(refdiff)
    let const.loads[0] = abs(i(vrefp))
    let const.dlags[2] = -180/pi*cph(v(mixn)/v(t4p))
  end
  if path = 1
    let source = v(thp)-v(thn)
    let const.ratios[0] = abs(source)/abs(refdiff)
    let const.loads[1] = abs(i(vrefp))
  end
  if path = 2
    let source = v(t1p)-v(t1n)
    let const.ratios[1] = abs(source)/abs(refdiff)
    let const.loads[2] = abs(i(vrefp))
  end
  if path = 3
    let source = v(t2p)-v(t2n)
    let const.ratios[2] = abs(source)/abs(refdiff)
    let const.loads[3] = abs(i(vrefp))
  end
  let const.lags[path] = -180/pi*cph(out/source)
  if abs(out/source) < 0.95 or abs(out/source) > 1.05
    echo "selectors: insel path $&path does not reach the filter input"
    let const.failed = failed + 1
  end
  let const.taplags[path] = -180/pi*cph(out/refdiff)
  let ronk = rons[path]/1e3
  let lagd = lags[path]
  echo "selectors: insel path $&path, on-resistance $&ronk kOhm, lag $&lagd deg"
  destroy all
  let path = path + 1
end

* switch the divider off
* The current at 1 MHz is the charge of the end switches, the DC figure is leakage.
alterparam pen = 0
alterparam psin = 1
alterparam psh = 0
alterparam ps1 = 0
alterparam ps2 = 0
reset
op
let const.offdc = abs(i(vrefp))
destroy all
ac lin 1 1meg 1meg
let const.offac = abs(i(vrefp))
destroy all
let offdcna = offdc*1e9
let offacna = offac*1e9
echo "selectors: divider off, reference current $&offdcna nA at DC and $&offacna nA peak at 1 MHz"

* probe the filter nodes with selq low, then high
alterparam pen = 1
let mode = 0
while mode < 2
  alterparam pselq = $&mode
  reset
  alter vrefp ac = 0
  alter vrefn ac = 0
  alter vinp ac = 0
  alter vinn ac = 0
  alter vbpp ac = 0.01
  alter vbpn ac = 0.01
  alter vlpp ac = 0.01
  alter vlpn ac = 0.01
  let base = 4*mode
  let const.cnodes[base] = -1
  ac lin 1 1meg 1meg
  let const.cnodes[base] = imag(-i(vbpp)/v(bpp))/omega
  let const.cnodes[base+1] = imag(-i(vbpn)/v(bpn))/omega
  let const.cnodes[base+2] = imag(-i(vlpp)/v(lpp))/omega
  let const.cnodes[base+3] = imag(-i(vlpn)/v(lpn))/omega
  if mode = 0
    let const.dlags[0] = -180/pi*cph((v(mixp)-v(mixn))/(v(lpp)-v(lpn)))
    let gain = abs((v(mixp)-v(mixn))/(v(lpp)-v(lpn)))
  else
    let const.dlags[1] = -180/pi*cph(v(mixp)/v(bpp))
    let gain = abs(v(mixp)/v(bpp))
  end
  if gain < 0.95 or gain > 1.05
    echo "selectors: detsel does not route selq $&mode to the mixer"
    let const.failed = failed + 1
  end
  let dlag = dlags[mode]
  let cb1 = cnodes[base]*1e15
  let cb2 = cnodes[base+1]*1e15
  let cl1 = cnodes[base+2]*1e15
  let cl2 = cnodes[base+3]*1e15
  echo "selectors: selq $&mode, BPP $&cb1 fF, BPN $&cb2 fF, LPP $&cl1 fF, LPN $&cl2 fF, lag into the mixer $&dlag deg"
  destroy all
  let mode = mode + 1
end

* print the figures
if vecmin(rons) < 0 or vecmin(lags) < -900 or offac < 0 or cnodes[0] < 0 or cnodes[4] < 0
  let const.failed = failed + 1
end
if failed > 0
  echo "selectors: $&failed checks failed, figures withheld"
else
  let errors = 100*abs(ratios/targets - 1)
  let t_half_ratio = ratios[0]
  let t1_ratio = ratios[1]
  let t2_ratio = ratios[2]
  let t4_ratio = ratios[3]
  let ratio_err_pct = vecmax(errors)
  let ratio_spread_pct = vecmax(errors) - vecmin(errors)
  let ref_load_ua = vecmax(loads)*1e6
  let ref_off_na = const.offac*1e9
  let ref_off_dc_na = const.offdc*1e9
  let insel_ron_kohm = vecmax(rons)/1e3
  let insel_phase_deg = vecmax(lags)
  let tap_phase_deg = vecmax(taplags[1,3])
  let changes = abs(cnodes[4,7] - cnodes[0,3])
  let detsel_load_ff = vecmax(changes)*1e15
  let detsel_bp_imbalance_ff = abs(cnodes[4] - cnodes[5])*1e15
  let detsel_phase_deg = vecmax(dlags)
  echo "t_half_ratio = $&t_half_ratio"
  echo "t1_ratio = $&t1_ratio"
  echo "t2_ratio = $&t2_ratio"
  echo "t4_ratio = $&t4_ratio"
  echo "ratio_err_pct = $&ratio_err_pct"
  echo "ratio_spread_pct = $&ratio_spread_pct"
  echo "ref_load_ua = $&ref_load_ua"
  echo "ref_off_na = $&ref_off_na"
  echo "ref_off_dc_na = $&ref_off_dc_na"
  echo "insel_ron_kohm = $&insel_ron_kohm"
  echo "insel_phase_deg = $&insel_phase_deg"
  echo "tap_phase_deg = $&tap_phase_deg"
  echo "detsel_load_ff = $&detsel_load_ff"
  echo "detsel_bp_imbalance_ff = $&detsel_bp_imbalance_ff"
  echo "detsel_phase_deg = $&detsel_phase_deg"
end
.endc
.end
