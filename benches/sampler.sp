* AMBIT sampler and capacitor DAC bench

* supplies
vsup vsup 0 {vdd}
rsup vsup vdd 1
vrefs vrefs 0 {vref}
rref vrefs vref 10

* inputs through the source resistance
vip sp 0 dc 0.9 pwl(0 0.9 1u 0.9)
rip sp vinp 1k
vin sn 0 dc 0.9 pwl(0 0.9 1u 0.9)
rin sn vinn 1k

* track phase from the sequencer's kit buffer and its wire, on the converter's supply
vtrk trk0 0 dc 0 pwl(0 0 1u 0)
rtrk trk0 trka 50
xbtrk trka 0 0 vdd vdd trk sky130_fd_sc_hd__buf_4
cwtrk trk 0 10f

* DAC controls from kit buffers and their wires as in the top, tracking state
* (s5 low, the rest high)
vs5p a5p 0 dc 0 pwl(0 0 1u 0)
vs4p a4p 0 dc {vdd} pwl(0 {vdd} 1u {vdd})
vs3p a3p 0 dc {vdd} pwl(0 {vdd} 1u {vdd})
vs2p a2p 0 dc {vdd} pwl(0 {vdd} 1u {vdd})
vs1p a1p 0 dc {vdd} pwl(0 {vdd} 1u {vdd})
vs0p a0p 0 dc {vdd} pwl(0 {vdd} 1u {vdd})
vs5n a5n 0 dc 0 pwl(0 0 1u 0)
vs4n a4n 0 dc {vdd} pwl(0 {vdd} 1u {vdd})
vs3n a3n 0 dc {vdd} pwl(0 {vdd} 1u {vdd})
vs2n a2n 0 dc {vdd} pwl(0 {vdd} 1u {vdd})
vs1n a1n 0 dc {vdd} pwl(0 {vdd} 1u {vdd})
vs0n a0n 0 dc {vdd} pwl(0 {vdd} 1u {vdd})
xb5p a5p 0 0 vdd vdd s5p sky130_fd_sc_hd__buf_4
cws5p s5p 0 8f
xb4p a4p 0 0 vdd vdd s4p sky130_fd_sc_hd__buf_4
cws4p s4p 0 8f
xb3p a3p 0 0 vdd vdd s3p sky130_fd_sc_hd__buf_4
cws3p s3p 0 8f
xb2p a2p 0 0 vdd vdd s2p sky130_fd_sc_hd__buf_4
cws2p s2p 0 8f
xb1p a1p 0 0 vdd vdd s1p sky130_fd_sc_hd__buf_4
cws1p s1p 0 8f
xb0p a0p 0 0 vdd vdd s0p sky130_fd_sc_hd__buf_4
cws0p s0p 0 8f
xb5n a5n 0 0 vdd vdd s5n sky130_fd_sc_hd__buf_4
cws5n s5n 0 8f
xb4n a4n 0 0 vdd vdd s4n sky130_fd_sc_hd__buf_4
cws4n s4n 0 8f
xb3n a3n 0 0 vdd vdd s3n sky130_fd_sc_hd__buf_4
cws3n s3n 0 8f
xb2n a2n 0 0 vdd vdd s2n sky130_fd_sc_hd__buf_4
cws2n s2n 0 8f
xb1n a1n 0 0 vdd vdd s1n sky130_fd_sc_hd__buf_4
cws1n s1n 0 8f
xb0n a0n 0 0 vdd vdd s0n sky130_fd_sc_hd__buf_4
cws0n s0n 0 8f

* device under test
xsamp vinp vinn topp topn trk vdd 0 sampler
xdacp topp s5p s4p s3p s2p s1p s0p vref vdd 0 cdac
xdacn topn s5n s4n s3n s2n s1n s0n vref vdd 0 cdac

* comparator input as the load, its clock low as while tracking
vclkc clkc 0 0
vcore_en en 0 {vdd}
xcore topp topn clkc 0 0 0 0 0 en dp dn md vdd 0 core

* bare DAC half, the reference for the parasitic and the unit
vrefr vrefr 0 dc {vref} ac 0
xdacr topr 0 vdd vdd vdd vdd vdd vrefr vdd 0 cdac

* top-plate bias, probe and Ron forcing path
* The 100 Mohm bias sets the held top plate in the operating point and moves
* it by less than 0.2 mV in any transient here.
rbp topp vbp 1e8
rbn topn vbn 1e8
rbr topr vbr 1e8
vbp vbp 0 dc 0.9 pwl(0 0.9 1u 0.9)
vbn vbn 0 dc 0.9 pwl(0 0.9 1u 0.9)
vbr vbr 0 dc 0.9
iacp 0 topp dc 0 ac 0
iacn 0 topn dc 0 ac 0
iacr 0 topr dc 0 ac 0

.csparam vhigh = {vdd}

* DAC settling allowed by the timing budget
.include budget.inc
.csparam dac_settle_budget = {budget_dac_settle}

.control
set num_threads=1
set ngbehavior=hsa
setplot const
let lsb8 = 2.4 / 256
let w = 2 * 3.14159265358979 * 1e6
let ron_p = unitvec(13)
let ron_n = unitvec(13)
let cside_max = 0
let cp_max = 0
let cbare = 0
let unit = 0
let ped_diff = unitvec(3)
let ped_cm = unitvec(3)
let gain_err = unitvec(2)
let settle = 0
let taup = 0
let taun = 0
let bias = 0.3
let run = 0
let gstress = 0
let vd = 0
let ideal = 0
let vpin = 0.9
let vnin = 0.9
let level = 0

* gate_stress_v is the largest gate-to-source or gate-to-drain voltage of the
* devices on gn and gp over every transient: the switches, the NMOS dummies,
* and the precharge devices xnup, xndc, xpuc and xpdg. Gate to bulk is left
* out for the switches because their channel stands between gate and bulk
* whenever the gate is boosted.
* The gate boost is set up only by a trk edge, so every transient starts in
* hold and Ron comes from a transient with the top plate forced.
echo "sampler bench: Ron over 0.3 to 1.5 V"
* Step the legs in opposite directions so that the common mode stays at 0.9 V.
alter rbp 1
alter rbn 1
alter @vip[pwl] = [ 0 0.3 2n 0.3 2.1n 0.4 4n 0.4 4.1n 0.5 6n 0.5 6.1n 0.6 8n 0.6 8.1n 0.7 10n 0.7 10.1n 0.8 12n 0.8 12.1n 0.9 14n 0.9 14.1n 1 16n 1 16.1n 1.1 18n 1.1 18.1n 1.2 20n 1.2 20.1n 1.3 22n 1.3 22.1n 1.4 24n 1.4 24.1n 1.5 ]
alter @vin[pwl] = [ 0 1.5 2n 1.5 2.1n 1.4 4n 1.4 4.1n 1.3 6n 1.3 6.1n 1.2 8n 1.2 8.1n 1.1 10n 1.1 10.1n 1 12n 1 12.1n 0.9 14n 0.9 14.1n 0.8 16n 0.8 16.1n 0.7 18n 0.7 18.1n 0.6 20n 0.6 20.1n 0.5 22n 0.5 22.1n 0.4 24n 0.4 24.1n 0.3 ]
alter @vbp[pwl] = [ 0 0.28 2n 0.28 2.1n 0.38 4n 0.38 4.1n 0.48 6n 0.48 6.1n 0.58 8n 0.58 8.1n 0.68 10n 0.68 10.1n 0.78 12n 0.78 12.1n 0.88 14n 0.88 14.1n 0.98 16n 0.98 16.1n 1.08 18n 1.08 18.1n 1.18 20n 1.18 20.1n 1.28 22n 1.28 22.1n 1.38 24n 1.38 24.1n 1.48 ]
alter @vbn[pwl] = [ 0 1.48 2n 1.48 2.1n 1.38 4n 1.38 4.1n 1.28 6n 1.28 6.1n 1.18 8n 1.18 8.1n 1.08 10n 1.08 10.1n 0.98 12n 0.98 12.1n 0.88 14n 0.88 14.1n 0.78 16n 0.78 16.1n 0.68 18n 0.68 18.1n 0.58 20n 0.58 20.1n 0.48 22n 0.48 22.1n 0.38 24n 0.38 24.1n 0.28 ]
alter vip dc = 0.3
alter vin dc = 1.5
alter vbp dc = 0.28
alter vbn dc = 1.48
alter @vtrk[pwl] = [ 0 0 0.5n 0 0.6n $&vhigh ]
tran 10p 28n
let gnode = v(xsamp.gn)
let pnode = v(xsamp.gp)
let const.gstress = max(const.gstress, vecmax(abs(gnode - v(vinp))))
let const.gstress = max(const.gstress, vecmax(abs(gnode - v(topp))))
let const.gstress = max(const.gstress, vecmax(abs(gnode - v(vinn))))
let const.gstress = max(const.gstress, vecmax(abs(gnode - v(topn))))
let const.gstress = max(const.gstress, vecmax(abs(pnode - v(vinp))))
let const.gstress = max(const.gstress, vecmax(abs(pnode - v(topp))))
let const.gstress = max(const.gstress, vecmax(abs(pnode - v(vinn))))
let const.gstress = max(const.gstress, vecmax(abs(pnode - v(topn))))
let const.gstress = max(const.gstress, vecmax(abs(gnode - v(xsamp.pun))))
let const.gstress = max(const.gstress, vecmax(abs(gnode - v(vdd))))
let const.gstress = max(const.gstress, vecmax(abs(pnode)))
let const.gstress = max(const.gstress, vecmax(abs(pnode - v(xsamp.pdp))))
while level < 13
  let win = (time ge (3.5n + 2n * level)) & (time le (3.9n + 2n * level))
  let ip = mean((v(sp) - v(vinp)) * win) / mean(win) / 1k
  let in = mean((v(sn) - v(vinn)) * win) / mean(win) / 1k
  let const.ron_p[level] = mean((v(vinp) - v(topp)) * win) / mean(win) / ip
  let const.ron_n[12 - level] = mean((v(vinn) - v(topn)) * win) / mean(win) / in
  let const.level = const.level + 1
end
alter rbp 1e8
alter rbn 1e8

echo "sampler bench: top-plate capacitance in hold, 0.3 to 1.5 V"
alter iacp ac = 1
alter iacn ac = 1
alter iacr ac = 1
while bias < 1.51
  alter vbp dc = bias
  alter vbn dc = bias
  alter vbr dc = bias
  ac lin 1 1e6 1e6
  let cpside = imag(1 / v(topp)) / const.w
  let cnside = imag(1 / v(topn)) / const.w
  let cref = imag(1 / v(topr)) / const.w
  let csidenow = max(cpside, cnside)
  let cpnow = csidenow - cref
  if csidenow > const.cside_max
    let const.cside_max = csidenow
  end
  if cpnow > const.cp_max
    let const.cp_max = cpnow
  end
  let const.cbare = cref
  let const.bias = const.bias + 0.2
end
alter iacp ac = 0
alter iacn ac = 0
alter iacr ac = 0

echo "sampler bench: unit capacitance from the 32-unit group"
alter vrefr ac = 1
ac lin 1 1e6 1e6
let const.unit = real(v(topr)) * cbare / 32
alter vrefr ac = 0

* Each transient tracks from 0.5 ns, samples at 30.5 ns, holds to 33 ns,
* then moves the DAC controls and settles to 45 ns.
alter @vtrk[pwl] = [ 0 0 0.5n 0 0.6n $&vhigh 30.5n $&vhigh 30.6n 0 ]
while run < 3
  if run eq 0
    echo "sampler bench: sample +1.08 V, switch to code 242"
    let const.vd = 1.08
    alter @vs5p[pwl] = [ 0 0 33n 0 33.1n $&vhigh ]
    alter @vs1p[pwl] = [ 0 $&vhigh 33n $&vhigh 33.1n 0 ]
    alter @vs0p[pwl] = [ 0 $&vhigh 33n $&vhigh 33.1n 0 ]
    alter @vs4n[pwl] = [ 0 $&vhigh 33n $&vhigh 33.1n 0 ]
    alter @vs3n[pwl] = [ 0 $&vhigh 33n $&vhigh 33.1n 0 ]
    alter @vs2n[pwl] = [ 0 $&vhigh 33n $&vhigh 33.1n 0 ]
    let const.ideal = 2.4 / 128 * (63 - 2 * 60)
  end
  if run eq 1
    echo "sampler bench: sample -1.08 V, switch to code 12"
    let const.vd = -1.08
    alter @vs5p[pwl] = [ 0 0 1u 0 ]
    alter @vs1p[pwl] = [ 0 $&vhigh 1u $&vhigh ]
    alter @vs0p[pwl] = [ 0 $&vhigh 1u $&vhigh ]
    alter @vs4n[pwl] = [ 0 $&vhigh 1u $&vhigh ]
    alter @vs3n[pwl] = [ 0 $&vhigh 1u $&vhigh ]
    alter @vs2n[pwl] = [ 0 $&vhigh 1u $&vhigh ]
    alter @vs4p[pwl] = [ 0 $&vhigh 33n $&vhigh 33.1n 0 ]
    alter @vs3p[pwl] = [ 0 $&vhigh 33n $&vhigh 33.1n 0 ]
    alter @vs2p[pwl] = [ 0 $&vhigh 33n $&vhigh 33.1n 0 ]
    alter @vs5n[pwl] = [ 0 0 33n 0 33.1n $&vhigh ]
    alter @vs1n[pwl] = [ 0 $&vhigh 33n $&vhigh 33.1n 0 ]
    alter @vs0n[pwl] = [ 0 $&vhigh 33n $&vhigh 33.1n 0 ]
    let const.ideal = 2.4 / 128 * (63 - 2 * 3)
  end
  if run eq 2
    echo "sampler bench: sample 0 V, step the 32-unit group"
    let const.vd = 0
    alter @vs4p[pwl] = [ 0 $&vhigh 1u $&vhigh ]
    alter @vs3p[pwl] = [ 0 $&vhigh 1u $&vhigh ]
    alter @vs2p[pwl] = [ 0 $&vhigh 1u $&vhigh ]
    alter @vs5n[pwl] = [ 0 0 1u 0 ]
    alter @vs1n[pwl] = [ 0 $&vhigh 1u $&vhigh ]
    alter @vs0n[pwl] = [ 0 $&vhigh 1u $&vhigh ]
    alter @vs5p[pwl] = [ 0 0 33n 0 33.1n $&vhigh ]
    alter @vs4p[pwl] = [ 0 $&vhigh 33n $&vhigh 33.1n 0 ]
    alter @vs4n[pwl] = [ 0 $&vhigh 33n $&vhigh 33.1n 0 ]
    let const.ideal = -0.6
  end
  let const.vpin = 0.9 + vd / 2
  let const.vnin = 0.9 - vd / 2
  alter @vip[pwl] = [ 0 $&vpin 1u $&vpin ]
  alter @vin[pwl] = [ 0 $&vnin 1u $&vnin ]
  alter @vbp[pwl] = [ 0 $&vpin 1u $&vpin ]
  alter @vbn[pwl] = [ 0 $&vnin 1u $&vnin ]
  alter vip dc = $&vpin
  alter vin dc = $&vnin
  alter vbp dc = $&vpin
  alter vbn dc = $&vnin
  tran 10p 45n
  let gnode = v(xsamp.gn)
  let pnode = v(xsamp.gp)
  let const.gstress = max(const.gstress, vecmax(abs(gnode - v(vinp))))
  let const.gstress = max(const.gstress, vecmax(abs(gnode - v(topp))))
  let const.gstress = max(const.gstress, vecmax(abs(gnode - v(vinn))))
  let const.gstress = max(const.gstress, vecmax(abs(gnode - v(topn))))
  let const.gstress = max(const.gstress, vecmax(abs(pnode - v(vinp))))
  let const.gstress = max(const.gstress, vecmax(abs(pnode - v(topp))))
  let const.gstress = max(const.gstress, vecmax(abs(pnode - v(vinn))))
  let const.gstress = max(const.gstress, vecmax(abs(pnode - v(topn))))
  let const.gstress = max(const.gstress, vecmax(abs(gnode - v(xsamp.pun))))
  let const.gstress = max(const.gstress, vecmax(abs(gnode - v(vdd))))
  let const.gstress = max(const.gstress, vecmax(abs(pnode)))
  let const.gstress = max(const.gstress, vecmax(abs(pnode - v(xsamp.pdp))))
  let vdiff = v(topp) - v(topn)
  let vcm = (v(topp) + v(topn)) / 2
  let twin = (time ge 30.2n) & (time le 30.4n)
  let hwin = (time ge 32.6n) & (time le 32.9n)
  let fwin = (time ge 44.6n) & (time le 44.9n)
  let vtrack = mean(vdiff * twin) / mean(twin)
  let vheld = mean(vdiff * hwin) / mean(hwin)
  let cmheld = mean(vcm * hwin) / mean(hwin)
  let vfinal = mean(vdiff * fwin) / mean(fwin)
  let const.ped_diff[run] = vheld - vd
  let const.ped_cm[run] = cmheld - 0.9
  if run < 2
    let const.gain_err[run] = (vfinal - vheld - ideal) / lsb8
  else
    let edge = v(s5p) gt 0.9
    let tedge = vecmin(time + 1 - edge)
    let outside = abs(vdiff - vfinal) gt lsb8 / 4
    let const.settle = vecmax(time * outside) - tedge
  end
  let const.run = const.run + 1
end

echo "sampler bench: track a full-scale step from hold"
alter @vs5p[pwl] = [ 0 0 1u 0 ]
alter @vs4p[pwl] = [ 0 $&vhigh 1u $&vhigh ]
alter @vs4n[pwl] = [ 0 $&vhigh 1u $&vhigh ]
alter vip dc = 0.36
alter vin dc = 1.44
alter vbp dc = 0.36
alter vbn dc = 1.44
alter @vbp[pwl] = [ 0 0.36 1u 0.36 ]
alter @vbn[pwl] = [ 0 1.44 1u 1.44 ]
alter @vip[pwl] = [ 0 0.36 1n 0.36 1.1n 1.44 ]
alter @vin[pwl] = [ 0 1.44 1n 1.44 1.1n 0.36 ]
alter @vtrk[pwl] = [ 0 0 2n 0 2.1n $&vhigh ]
tran 10p 32n
let gnode = v(xsamp.gn)
let pnode = v(xsamp.gp)
let const.gstress = max(const.gstress, vecmax(abs(gnode - v(vinp))))
let const.gstress = max(const.gstress, vecmax(abs(gnode - v(topp))))
let const.gstress = max(const.gstress, vecmax(abs(gnode - v(vinn))))
let const.gstress = max(const.gstress, vecmax(abs(gnode - v(topn))))
let const.gstress = max(const.gstress, vecmax(abs(pnode - v(vinp))))
let const.gstress = max(const.gstress, vecmax(abs(pnode - v(topp))))
let const.gstress = max(const.gstress, vecmax(abs(pnode - v(vinn))))
let const.gstress = max(const.gstress, vecmax(abs(pnode - v(topn))))
let const.gstress = max(const.gstress, vecmax(abs(gnode - v(xsamp.pun))))
let const.gstress = max(const.gstress, vecmax(abs(gnode - v(vdd))))
let const.gstress = max(const.gstress, vecmax(abs(pnode)))
let const.gstress = max(const.gstress, vecmax(abs(pnode - v(xsamp.pdp))))
let errp = abs(v(topp) - 1.44) / 1.08
let errn = abs(v(topn) - 0.36) / 1.08
let late = time gt 2n
let tp30 = vecmin(time + 1 - late * (errp lt 0.3))
let tp10 = vecmin(time + 1 - late * (errp lt 0.1))
let tn30 = vecmin(time + 1 - late * (errn lt 0.3))
let tn10 = vecmin(time + 1 - late * (errn lt 0.1))
let const.taup = (tp10 - tp30) / ln(3)
let const.taun = (tn10 - tn30) / ln(3)

echo "sampler bench: results"
setplot const
let ron_max_ohm = max(vecmax(ron_p), vecmax(ron_n))
let ron_min_ohm = min(vecmin(ron_p), vecmin(ron_n))
let spread_ohm = max(vecmax(ron_p) - vecmin(ron_p), vecmax(ron_n) - vecmin(ron_n))
let ron_spread_ps = spread_ohm * cside_max * 1e12
let pedestal_mv = max(abs(ped_diff[0]), abs(ped_diff[1])) * 1e3
let pedestal_cm_mv = vecmax(abs(ped_cm)) * 1e3
let pedestal_cm_spread_mv = (vecmax(ped_cm) - vecmin(ped_cm)) * 1e3
let track_tau_ns = max(taup, taun) * 1e9
let cp_ff = cp_max * 1e15
let cside_ff = cside_max * 1e15
let unit_ff = unit * 1e15
let cp_margin_ff = unit_ff - cp_ff
let settle_ns = settle * 1e9
let settle_slack_ns = (dac_settle_budget - settle) * 1e9
let gain_error_lsb = max(abs(gain_err[0]), abs(gain_err[1]))
let gate_stress_v = gstress
print ron_spread_ps ron_max_ohm ron_min_ohm cside_ff cp_ff unit_ff cp_margin_ff
print pedestal_mv pedestal_cm_mv pedestal_cm_spread_mv
print track_tau_ns settle_ns settle_slack_ns gain_error_lsb
print gate_stress_v
.endc

.end
