comparator noise at the latch edge, input-referred, an estimate from .noise

* SUPPLIES
vdd vddq 0 {vdd}
vss vss 0 0
vpd pd_src 0 0
rpd pd_src pd 2k

* RAIL
vrail rail_src 0 {vrail}
rrail rail_src rail 10

* THRESHOLD
* vth carries the AC input and is set to held after the first operating
* point. The string's own noise is left out of the estimate.
vth vth 0 dc {vrail / 4} ac 1

* PHASES
* ngspice has no periodic noise analysis, so the phases are held at DC. The
* preamp evaluates (sh low) into the latch in reset (lat low). shb is held
* low as well, so the PMOS switch alone ties held to node a and gives held a
* DC level. Its noise lands below about 100 kHz, which the hold capacitor's
* kT/C term covers.
vsh sh_src 0 0
rsh sh_src sh 50
vshb shb_src 0 0
rshb shb_src shb 50
vlat lat_src 0 0
rlat lat_src lat 50

* DEVICES UNDER TEST
xcore rail vth sh shb lat pbias cmp vddq vss core
xbias pd pbias vddq vss bias

* LATCH AT ITS BALANCE POINT
* A copy of the latch block, clocked, with both inputs at the preamp's output
* common mode. The extracted latch is not quite symmetric and settles to one
* side at DC, while this copy keeps the balance point, where its gain and
* input-referred noise are defined.
.include circuits/latch.spice
vlatp balance_p 0 dc 0.25 ac 1
vlatn balance_n 0 dc 0.25
vclock clock_src 0 {vdd}
rclock clock_src clock 50
xbalance balance_p balance_n clock balance_cmp vddq vss latch

* WIRE LOADS
* Estimated wire loads, as in the sampler
xwire_vth vth vss cparasitic c=20f
xwire_pbias pbias vss cparasitic c=10f

* The bias has a zero-current state, so it is steered to a settled state.
.nodeset v(pbias)={vdd - 0.55} v(xbias.nref)=0.2
.nodeset v(xbalance.outa)=0.4 v(xbalance.outb)=0.4

.control
* OPERATING POINT
* The bias must be on and vth at held. Leakage alone sets held against the
* weak PMOS switch, and it moves a little with vth, so vth follows held twice.
* The latch copy then takes the preamp's output common mode and must sit at
* its balance point.
op
let held = v(xcore.held)
alter vth dc = held
op
let held = v(xcore.held)
alter vth dc = held
op
let headroom = v(vddq) - v(pbias)
let input_error = abs(v(xcore.held) - v(vth))
let common_mode = (v(xcore.outp) + v(xcore.outn)) / 2
let settled = 0
if headroom gt 0.3
  if input_error lt 0.5e-3
    let settled = 1
  end
end
if settled = 0
  echo "noise: bias off or held off vth, figures withheld"
  quit 1
end
echo "common_mode_v = $&common_mode"
alter vlatp dc = common_mode
alter vlatn dc = common_mode
op
let balance = abs(v(xbalance.outa) - v(xbalance.outb))
if balance gt 1e-3
  echo "noise: latch copy off its balance point, figures withheld"
  quit 1
end

* PREAMP
ac dec 20 1k 100g
let preamp = abs(v(xcore.outp) - v(xcore.outn))
let preamp_dc = preamp[0]
let corner = preamp_dc / sqrt(2)
let preamp_corner_hz = -1
meas ac preamp_corner_hz when preamp=$&corner fall=1
if preamp_corner_hz lt 1e3
  echo "noise: preamp corner not found, figures withheld"
  quit 1
end
echo "preamp_gain = $&preamp_dc"
echo "preamp_corner_hz = $&preamp_corner_hz"

* INPUT-REFERRED DENSITIES
* The preamp's at its own input, and the latch's at the latch input
set wr_singlescale
set wr_vecnames
* Each noise run leaves its integrated plot current, with the densities in
* the plot before it.
noise v(xcore.outp, xcore.outn) vth dec 20 1k 10g
setplot previous
wrdata noise_preamp.txt inoise_spectrum
noise v(xbalance.outa, xbalance.outb) vlatp dec 20 1k 10g
setplot previous
wrdata noise_latch.txt inoise_spectrum
rusage time
.endc

.end
