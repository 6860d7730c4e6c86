* ulgm_ota first cut: gm, headroom and systematic output current with ideal 5 nA bias sinks
.param vdd=1.2 ib=5n
.include cells/ulgm_ota.spice
vdd vdd 0 {vdd}
vss vss 0 0
vcm cm 0 {vdd/2}
vid d 0 0
ep inp cm d 0 0.5
en inn cm d 0 -0.5
vout out 0 {vdd/2}
i1 ib1 0 {ib}
i2 ib2 0 {ib}
x1 inp inn out ib1 ib2 vdd vss ulgm_ota
.control
set ngbehavior=hsa
option gmin=1e-15
foreach t -20 27 85
  foreach v 1.0 1.2 1.4
    alterparam vdd=$v
    reset
    option temp=$t
    dc vid -1m 1m 1m
    let gm = deriv(i(vout))
    let gm_nav = gm[1] * 1e9
    let iout_pa = i(vout)[1] * 1e12
    let vsd_tail = v(vdd)[1] - v(x1.s1)[1]
    let vgs_division = v(x1.na)[1]
    let vsg_conversion = v(vdd)[1] - v(x1.nx)[1]
    set gm_s = $&gm_nav
    set iout_s = $&iout_pa
    set tail_s = $&vsd_tail
    set division_s = $&vgs_division
    set conversion_s = $&vsg_conversion
    op
    let idd_na = -i(vdd) * 1e9
    let gmid_pair = @m.x1.xmp1_0.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.x1.xmp1_0.msky130_fd_pr__pfet_01v8_lvt[id]
    echo "point temp=$t vdd=$v gm_nav=$gm_s iout_pa=$iout_s idd_na=$&idd_na gmid_pair=$&gmid_pair vsd_tail=$tail_s vgs_division=$division_s vsg_conversion=$conversion_s"
  end
end
.endc
.end
