hold pedestal against the sh fall time, fast_hot, 0.2 V held

.param vheld=0.2 tedge=50p

* SUPPLIES
vdd vddq 0 {vdd}
vss vss 0 0

* RAIL AND THRESHOLD
vrail rail_src 0 {4*vheld}
rrail rail_src rail 10
vth vth_src 0 {vheld}
rth vth_src vth 5k

* BIAS
ibias pbias 0 10u
xref pbias pbias vddq vddq sg13_lv_pmos w=8u l=1u

* PHASES
* sh falls at 10 ns and shb rises with the same edge, 50 percent points
* aligned, each through 50 ohm. The latch stays in reset. The fall time in
* ps ends each figure's name.
vsh sh_src 0 pulse({vdd} 0 {10n - tedge / 2} {tedge} {tedge} 10n 20n)
rsh sh_src sh 50
vshb shb_src 0 pulse(0 {vdd} {10n - tedge / 2} {tedge} {tedge} 10n 20n)
rshb shb_src shb 50
vlat lat 0 0

* DEVICE UNDER TEST
xcore rail vth sh shb lat pbias cmp vddq vss core
xwire_vth vth vss cparasitic c=20f
xwire_sh sh vss cparasitic c=5f
xwire_shb shb vss cparasitic c=5f
.nodeset v(xcore.xlat_q)={vdd} v(xcore.xlat_qb)=0

.control
option num_threads=1
save v(xcore.held)
let fail = 0
foreach edge 30 50 100 150
  let edge_time = $edge * 1e-12
  alterparam tedge = $&edge_time
  reset
  tran 5p 12n
  let v_before = -1
  let v_after = -1
  meas tran v_before find v(xcore.held) at=9.8n
  meas tran v_after find v(xcore.held) at=11n
  if v_before < 0
    let fail = 1
  end
  if v_after < 0
    let fail = 1
  end
  if fail = 0
    let pedestal = abs(v_after - v_before) * 1e3
    echo "pedestal_mv_$edge = $&pedestal"
  end
end
if fail = 1
  echo "pedestal_edges: held node not measured, figures withheld"
  quit 1
end
.endc

.end
