pump zero of the PFD with the integral and proportional pumps

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vone one 0 {vdd}
vzero zero 0 0
xbias vdd 0 ibn_pg ibn_cpi ibn_cpp ibn_vtoi vmid bias
xdiode_pg ibn_pg ibn_pg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_vtoi ibn_vtoi ibn_vtoi 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CODES
vicp0 icp_i0 0 {vdd}
vicp1 icp_i1 0 {vdd}
vicp2 icp_i2 0 0
vinj inj_en 0 {vdd}
vhold cpi_hold 0 0
vdrift_rst drift_rst 0 pulse({vdd} 0 1n 100p 100p 100n 200n)
vicpp0 icp_p0 0 {vdd}
vicpp1 icp_p1 0 {vdd}
vicpp2 icp_p2 0 0
vcut prop_cut 0 0

* EDGES
vref_edge ref_edge 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
vfb_edge fb_edge 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
xref_buffer ref_edge 0 0 vdd vdd ref_pfd sky130_fd_sc_hd__buf_2
xfb_buffer fb_edge 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2

* BLOCKS
xpfd vdd 0 ref_pfd fb up upb dn dnb pfd
xcp_int vdd 0 up upb dn dnb icp_i0 icp_i1 icp_i2 one inj_en cpi_hold zero vmid ibn_cpi vi sense cp_int
xdrift vdd 0 sense vmid drift_rst drift_clk drift drift
* The comparator clock is taken before the ref_pfd buffer, because the inverter on ref_pfd
* would delay up and move every zero by about 20 ps.
xdrift_clk ref_edge 0 0 vdd vdd drift_clk sky130_fd_sc_hd__inv_2
xcp_prop vdd 0 up upb dn dnb icp_p0 icp_p1 icp_p2 one prop_cut vmid ibn_cpp vp cp_prop

* The pump outputs sit on sources, which take the net charge of each cycle. The transient starts
* from the idle operating point, which the pumps also reach at the end of every cycle, so the
* first cycle is measured.
vvi vi 0 {0.6 * vdd}
vvp vp 0 {0.6 * vdd}

* WIRES
cw_ref_pfd ref_pfd 0 20f
cw_fb fb 0 20f
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f
cw_vmid vmid 0 30f
cw_sense sense 0 5f
cw_drift_clk drift_clk 0 10f

.options method=trap reltol=1e-4

.control
set num_threads=1
op
set supply = "$&v(vdd)"
set vmid_text = "$&v(vmid)"
set bottom_text = "$&v(xcp_prop.bottom)"
echo vmid_v = $vmid_text
destroy all
setplot const

* CASES
* Columns: vi at vmid (0), at the bottom (1) or top (2) of the window, integral code, boost,
* cp_prop cut to a quarter. The cut case comes last.
compose places values 0 0 1 2 1 2 1 2 1 2 0
compose codes values 3 3 0 0 7 7 0 0 7 7 3
compose boosts values 1 0 1 1 1 1 0 0 0 0 1
compose cuts values 0 0 0 0 0 0 0 0 0 0 1
compose skews values -30p 30p
let cases = length(codes)
let offsets = 0.25 * ((places eq 2) - (places eq 1))
let zeros = vector(cases) * 0
let prop_zeros = vector(cases) * 0
let charge = vector(2) * 0
let prop_charge = vector(2) * 0
let overlaps = vector(2) * 0
let overlap_ps = 0
let tstart = 0
let tstop = 20n

let case = 0
while case < cases
  let vi_level = $vmid_text + offsets[case]
  alter @vvi[dc] = $&vi_level
  alter @vvp[dc] = $bottom_text
  let code = codes[case]
  let bit = $supply * (code - 2 * floor(code / 2))
  alter @vicp0[dc] = $&bit
  let bit = $supply * (floor(code / 2) - 2 * floor(code / 4))
  alter @vicp1[dc] = $&bit
  let bit = $supply * floor(code / 4)
  alter @vicp2[dc] = $&bit
  let bit = $supply * boosts[case]
  alter @vinj[dc] = $&bit
  let bit = $supply * cuts[case]
  alter @vcut[dc] = $&bit

  let run = 0
  while run < 2
    let start = 2n + skews[run]
    alter @vfb_edge[pulse] = [ 0 $supply $&start 100p 100p 9.9n 20n ]
    * A 5 ps maximum step reads the zeros up to 2 ps closer to 0 than this 50 ps one.
    tran 5p 20n 0 50p
    set tran_plot = $curplot
    let n = length(time)
    let ended = time[n-1]
    let dt = time[1,n-1] - time[0,n-2]
    let inside = (time[0,n-2] ge tstart) * (time[1,n-1] le tstop)
    let ii = 0.5 * (i(vvi)[1,n-1] + i(vvi)[0,n-2])
    let ip = 0.5 * (i(vvp)[1,n-1] + i(vvp)[0,n-2])
    let q = mean(ii * dt * inside) * (n - 1)

    * The vmid buffer's offset drives a steady current through R_P, which is no pump charge.
    let quiet = (time[0,n-2] ge tstop - 5n) * inside
    let ip_quiet = mean(ip * dt * quiet) / mean(dt * quiet)
    let qp = mean((ip - ip_quiet) * dt * inside) * (n - 1)

    let both = (v(xpfd.qup) gt $supply / 2) * (v(xpfd.qdn) gt $supply / 2)
    let both_mid = 0.5 * (both[1,n-1] + both[0,n-2])
    let overlap = mean(both_mid * dt * inside) * (n - 1)
    set q_text = "$&q"
    set qp_text = "$&qp"
    set overlap_text = "$&overlap"
    set ended_text = "$&ended"
    setplot const
    destroy $tran_plot
    if $ended_text < tstop - 1p
      echo error: transient stopped early in case $&case
      quit 1
    end
    let charge[run] = $q_text
    let overlaps[run] = $overlap_text
    let prop_charge[run] = $qp_text
    let run = run + 1
  end

  if charge[1] le charge[0]
    echo error: integral pump charge does not rise with fb lateness in case $&case
    quit 1
  end
  if prop_charge[1] le prop_charge[0]
    echo error: proportional pump charge does not rise with fb lateness in case $&case
    quit 1
  end
  let zeros[case] = skews[0] - charge[0] * (skews[1] - skews[0]) / (charge[1] - charge[0])
  let prop_zeros[case] = skews[0] - prop_charge[0] * (skews[1] - skews[0]) / (prop_charge[1] - prop_charge[0])
  if case eq 0
    let overlap_ps = 0.5 * (overlaps[0] + overlaps[1]) * 1e12
    let prop_level = prop_charge[0] - skews[0] * (prop_charge[1] - prop_charge[0]) / (skews[1] - skews[0])
    let prop_gain = (prop_charge[1] - prop_charge[0]) / (skews[1] - skews[0])
  end
  let zero_ps = zeros[case] * 1e12
  let prop_ps = prop_zeros[case] * 1e12
  let q0 = charge[0] * 1e15
  let q1 = charge[1] * 1e15
  let boost = boosts[case]
  let cut = cuts[case]
  echo case $&case: vi $&vi_level code $&code boost $&boost cut $&cut zero $&zero_ps ps prop $&prop_ps ps charge $&q0 $&q1 fC
  let case = case + 1
end

* DRIFT SENSOR
* With cpi_hold set the pump charges the drift block's sense capacitor. Two cycles take in both
* comparator clock edges. The sensor's zero is the skew at which sense ends level with the held
* reference, so the comparator's own offset is left out.
alter @vhold[dc] = $supply
alter @vcut[dc] = 0
alter @vvi[dc] = $vmid_text
let code = codes[0]
let bit = $supply * (code - 2 * floor(code / 2))
alter @vicp0[dc] = $&bit
let bit = $supply * (floor(code / 2) - 2 * floor(code / 4))
alter @vicp1[dc] = $&bit
let bit = $supply * floor(code / 4)
alter @vicp2[dc] = $&bit
let bit = $supply * boosts[0]
alter @vinj[dc] = $&bit
let sensed = vector(2) * 0
let run = 0
while run < 2
  let start = 2n + skews[run]
  alter @vfb_edge[pulse] = [ 0 $supply $&start 100p 100p 9.9n 20n ]
  tran 5p 40n 0 50p
  set tran_plot = $curplot
  let n = length(time)
  let ended = time[n-1]
  set ended_text = "$&ended"
  let difference = v(sense) - v(xdrift.hold)
  let before = mean(time le 1.9n) * n - 1
  let moved = difference[n-1] - difference[before]
  set moved_text = "$&moved"
  setplot const
  destroy $tran_plot
  if $ended_text < 40n - 1p
    echo error: transient stopped early in the sensor run
    quit 1
  end
  let sensed[run] = $moved_text
  let run = run + 1
end
if sensed[1] le sensed[0]
  echo error: sense does not rise with fb lateness
  quit 1
end
let sensor_zero = skews[0] - sensed[0] * (skews[1] - skews[0]) / (sensed[1] - sensed[0])
let s0 = sensed[0] * 1e3
let s1 = sensed[1] * 1e3
echo sensor: sense moved $&s0 $&s1 mV over two cycles

* PROPORTIONAL PATH
* vp is held by vvp, so R_P is read from the current that vvp gives as it moves vp 50 mV either
* side of bottom, and the pump's own current cancels between the two points.
let r_levels = vector(2) * 0
let r_currents = vector(2) * 0
let side = 0
while side < 2
  let level = $bottom_text + 0.05 * (2 * side - 1)
  alter @vvp[dc] = $&level
  op
  let across = v(vp) - v(xcp_prop.bottom)
  let given = -i(vvp)
  set across_text = "$&across"
  set given_text = "$&given"
  setplot const
  destroy all
  let r_levels[side] = $across_text
  let r_currents[side] = $given_text
  let side = side + 1
end
if r_currents[1] le r_currents[0]
  echo error: the current into vp does not rise with vp
  quit 1
end
let r_p = (r_levels[1] - r_levels[0]) / (r_currents[1] - r_currents[0])

* I_P with up, then dn, held on: one PFD input rises and the other never does. The vmid buffer's
* offset current through R_P is taken before the edge and left out.
alter @vvp[dc] = $bottom_text
* The second pair runs with prop_cut set.
let held = vector(4) * 0
let run = 0
while run < 4
  let cut_level = $supply * floor(run / 2)
  alter @vcut[dc] = $&cut_level
  let ref_level = $supply * (1 - (run - 2 * floor(run / 2)))
  let fb_level = $supply * (run - 2 * floor(run / 2))
  alter @vref_edge[pulse] = [ 0 $&ref_level 2n 100p 100p 9.9n 20n ]
  alter @vfb_edge[pulse] = [ 0 $&fb_level 2n 100p 100p 9.9n 20n ]
  tran 5p 10n 0 50p
  set tran_plot = $curplot
  let n = length(time)
  let ended = time[n-1]
  let dt = time[1,n-1] - time[0,n-2]
  let ip = 0.5 * (i(vvp)[1,n-1] + i(vvp)[0,n-2])
  let before = (time[1,n-1] le 1.9n) * (time[0,n-2] ge 0.5n)
  let after = time[0,n-2] ge 6n
  let current = mean(ip * dt * after) / mean(dt * after) - mean(ip * dt * before) / mean(dt * before)
  set current_text = "$&current"
  set ended_text = "$&ended"
  setplot const
  destroy $tran_plot
  if $ended_text < 10n - 1p
    echo error: transient stopped early in the held pump run
    quit 1
  end
  let held[run] = $current_text
  let run = run + 1
end
if held[0] le 0 or held[1] ge 0 or held[2] le 0 or held[3] ge 0
  echo error: the held proportional pump gives the wrong sign
  quit 1
end
let i_prop = 0.5 * (held[0] - held[1])
let cut_up_ratio = held[2] / held[0]
let cut_dn_ratio = held[3] / held[1]

* FIGURES
let pump_zero_ps = zeros[0] * 1e12
let prop_zero_ps = prop_zeros[0] * 1e12
let prop_cut_zero_ps = prop_zeros[cases - 1] * 1e12
let pump_zero_abs_ps = vecmax(abs(zeros)) * 1e12
echo pump_zero_ps = $&pump_zero_ps
echo pump_zero_abs_ps = $&pump_zero_abs_ps
echo prop_zero_ps = $&prop_zero_ps
echo prop_cut_zero_ps = $&prop_cut_zero_ps
echo overlap_ps = $&overlap_ps
* vp's net step each cycle at equal edges, taken on C_P = 0.6 pF
let vp_step_mv = prop_level / 0.6p * 1e3
echo vp_step_mv = $&vp_step_mv
let r_p_kohm = r_p / 1e3
let i_prop_ua = i_prop * 1e6
let rp_ip_v = r_p * i_prop
echo r_p_kohm = $&r_p_kohm
echo i_prop_ua = $&i_prop_ua
echo rp_ip_v = $&rp_ip_v
* Held currents with prop_cut set, as fractions of those without
echo prop_cut_up_ratio = $&cut_up_ratio
echo prop_cut_dn_ratio = $&cut_dn_ratio
* Extra charge per second of fb lateness at equal edges, which is not the held current
let prop_gain_ua = prop_gain * 1e6
echo prop_gain_ua = $&prop_gain_ua
let sensor_zero_ps = sensor_zero * 1e12
let sensor_offset_ps = sensor_zero_ps - pump_zero_ps
echo sensor_zero_ps = $&sensor_zero_ps
echo sensor_offset_ps = $&sensor_offset_ps

rusage
.endc
.end
