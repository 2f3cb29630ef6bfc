quadrature spacing and duty cycle of clk0 and clk90 with the ring free-running near 800 MHz

* SUPPLY AND CODES
vsupply vdd 0 {vdd}
vinj inj 0 0
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0

* CONTROL VOLTAGES
* vi and vp are set to vmid from the operating point before the runs. They are driven from
* ground, because a source floating on vmid would push the gate charge into it.
vcontrol vi 0 1.08
vprop vp 0 1.08

* CORE
xbias vdd 0 ibn_pg ibn_cpi ibn_cpp ibn_vtoi vmid bias
vzero zero 0 0
* vi_rst and copy_track low, as in lock
xvtoi vdd 0 vi vp vmid ibn_vtoi zero zero vbp vtoi
xring vdd 0 vbp band0 band1 band2 inj p0 n0 p1 n1 p2 n2 p3 n3 vr ring
xbuf0 vdd 0 p0 n0 clk0 outbuf
xbuf1 vdd 0 p1 n1 clk1 outbuf
xbuf2 vdd 0 p2 n2 clk90 outbuf
xbuf3 vdd 0 p3 n3 spare outbuf
xdiv2 vdd 0 clk1 half div2

* LOADS
* Each clock load is the kit's sky130_fd_sc_hd__clkbuf_16 as its netlist draws it, with the
* 4 input and 16 output fingers merged, so that the two loads cost 8 devices in place of 80.
.subckt clock_load a vgnd vnb vpb vpwr x
xinput_p inner a vpwr vpb sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4 mult=4
xinput_n inner a vgnd vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4
xoutput_p x inner vpwr vpb sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=16 mult=16
xoutput_n x inner vgnd vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16
.ends
xload0 clk0 0 0 vdd vdd clk0_buf clock_load
xload90 clk90 0 0 vdd vdd clk90_buf clock_load
cwire0 clk0 0 100f
cwire90 clk90 0 100f
cw_clk1 clk1 0 10f   $ wire estimate, buffer to divider
cw_half half 0 15f   $ wire estimate and the divn clock input
cw_vbp vbp 0 20f     $ wire estimate
cw_vmid vmid 0 30f   $ wire estimate
xpg ibn_pg ibn_pg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpi ibn_cpi ibn_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpp ibn_cpp ibn_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The ring starts from this unbalanced operating point.
.ic v(p0)=0 v(n0)={vdd}

.options method=trap

.control
set num_threads=1
let cycles = 8
let settle = 10n
let step = 20p

* OPERATING POINT
op
let vm = v(vmid)
let supply = v(vdd)
set vm_text = "$&vm"
set supply_text = "$&supply"
set op_plot = $curplot
setplot const
destroy $op_plot
alter @vcontrol[dc] = $vm_text
alter @vprop[dc] = $vm_text
set step_text = "$&step"

* BAND AND CONTROL VOLTAGE FOR 800 MHZ
* Every run holds its band and vi from the operating point, and the ring settles within 5 ns.
* The search steps from band 4 towards 800 MHz with vi at vmid and keeps the nearer band of
* the two either side. One more run with vi 0.1 V nearer 800 MHz gives the slope, and vi is
* then placed on the line through both points, inside the window of 0.25 V about vmid.
let code = 4
let previous = -1
let previous_mhz = 0
let nudge = 0
let run = 0
while run < 10
  let level = $supply_text * (code - 2 * floor(code / 2))
  alter @vband0[dc] = $&level
  let level = $supply_text * (floor(code / 2) - 2 * floor(code / 4))
  alter @vband1[dc] = $&level
  let level = $supply_text * floor(code / 4)
  alter @vband2[dc] = $&level
  let level = $vm_text + nudge
  alter @vcontrol[dc] = $&level
  tran $step_text 10n 0 $step_text

  let half = $supply_text / 2
  let d = v(clk0) - half
  let n = length(time)
  let da = d[0,n-2]
  let db = d[1,n-1]
  let t0 = time[0,n-2]
  let t1 = time[1,n-1]
  let rising = (da le 0) * (db gt 0) * (t1 gt 5n)
  * Round the count, because mean times length can land just below a whole number.
  let count = floor(mean(rising) * length(rising) + 0.5)
  let measured = 0
  if count > 1
    let tcross = t0 - da * (t1 - t0) / (db - da + 1 - rising)
    let first = vecmin(tcross * rising + (1 - rising))
    let last = vecmax(tcross * rising - (1 - rising))
    let measured = (count - 1) / (last - first) / 1e6
  end
  set measured_text = "$&measured"
  set tran_plot = $curplot
  setplot const
  destroy $tran_plot

  let measured = $measured_text
  if measured eq 0
    echo error: ring stopped in band $&code with vi $&nudge V from vmid
    quit 1
  end
  if nudge ne 0
    let moved_mhz = measured
    break
  end
  let next = code + 1
  if measured > 800
    let next = code - 1
  end
  let crossed = (previous ge 0) * ((measured - 800) * (previous_mhz - 800) le 0)
  if crossed or (next lt 0) or (next gt 7)
    if crossed and (abs(previous_mhz - 800) < abs(measured - 800))
      let code = previous
      let measured = previous_mhz
    end
    let found_mhz = measured
    let nudge = 0.1
    if found_mhz > 800
      let nudge = -0.1
    end
  else
    let previous = code
    let previous_mhz = measured
    let code = next
  end
  let run = run + 1
end
if nudge eq 0 or run ge 10
  echo error: band search did not end
  quit 1
end
if abs(moved_mhz - found_mhz) < 1
  echo error: vi does not move the frequency in band $&code
  quit 1
end
let offset = nudge * (800 - found_mhz) / (moved_mhz - found_mhz)
if offset > 0.25
  let offset = 0.25
end
if offset < -0.25
  let offset = -0.25
end
let expected_mhz = found_mhz + (moved_mhz - found_mhz) * offset / nudge
let stop = settle + 1.1 * (cycles + 3) / (expected_mhz * 1e6)
set code_text = "$&code"
set offset_text = "$&offset"
set stop_text = "$&stop"

* MEASURED RUN
let level = $vm_text + offset
alter @vcontrol[dc] = $&level
tran $step_text $stop_text 0 $step_text
let code = $code_text
let offset = $offset_text
let half = $supply_text / 2

* EDGE TIMES
* Crossings are interpolated between time points after the settling time. The clocks cross
* half the supply, and the ring's stages 0 and 2 cross where each pair of nodes is equal.
let n = length(time)
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let late = t0 ge settle
let level0 = v(clk0) - half
let level90 = v(clk90) - half
let stage0 = v(p0) - v(n0)
let stage90 = v(p2) - v(n2)
set signals = ( level0 level90 stage0 stage90 )
set rises = ( rise0 rise90 ringrise0 ringrise90 )
set falls = ( fall0 fall90 ringfall0 ringfall90 )
set crossings = ( cross0 cross90 ringcross0 ringcross90 )
let signal = 0
while signal < 4
  let item = signal + 1
  set name = $signals[$&item]
  set rise = $rises[$&item]
  set fall = $falls[$&item]
  set cross = $crossings[$&item]
  let da = {$name}[0,n-2]
  let db = {$name}[1,n-1]
  let $rise = (da le 0) * (db gt 0) * late
  let $fall = (da gt 0) * (db le 0) * late
  let $cross = t0 - da * (t1 - t0) / (db - da + 1 - $rise - $fall)
  let signal = signal + 1
end

* PERIOD
* Round the count, because mean times length can land just below a whole number.
let count = floor(mean(rise0) * length(rise0) + 0.5)
if count < cycles + 1
  echo error: clk0 has $&count rising edges after settling, $&cycles needed
  quit 1
end
let first = vecmin(cross0 * rise0 + (1 - rise0))
let last = vecmax(cross0 * rise0 - (1 - rise0))
let period = (last - first) / (count - 1)

* EDGE SPACINGS
* Each pair averages the delay from an edge of one kind to the next edge of the other over
* a window of whole periods that opens an eighth of a period before the first kind's first
* edge, so any delay from -45 to 315 degrees is read as it is. Pairs 0 to 3 are the clocks'
* rising and falling spacings and their duty cycles, and pairs 4 to 7 the same in the ring.
set from_edges = ( rise0 fall0 rise0 rise90 ringrise0 ringfall0 ringrise0 ringrise90 )
set from_times = ( cross0 cross0 cross0 cross90 ringcross0 ringcross0 ringcross0 ringcross90 )
set to_edges = ( rise90 fall90 fall0 fall90 ringrise90 ringfall90 ringfall0 ringfall90 )
set to_times = ( cross90 cross90 cross0 cross90 ringcross90 ringcross90 ringcross0 ringcross90 )
let spacing = vector(8) * 0
let pair = 0
while pair < 8
  let item = pair + 1
  set from_edge = $from_edges[$&item]
  set from_time = $from_times[$&item]
  set to_edge = $to_edges[$&item]
  set to_time = $to_times[$&item]
  let anchor = vecmin($from_time * $from_edge + (1 - $from_edge))
  let opens = anchor - period / 8
  let closes = opens + cycles * period
  let inside = $from_edge * ($from_time gt opens) * ($from_time le closes)
  let found = floor(mean(inside) * length(inside) + 0.5)
  let total = mean($from_time * inside) * length(inside)
  let others = $to_edge * ($to_time gt opens) * ($to_time le closes)
  let found_other = floor(mean(others) * length(others) + 0.5)
  let total_other = mean($to_time * others) * length(others)
  if (found ne cycles) or (found_other ne cycles)
    echo error: $&found $from_edge and $&found_other $to_edge edges in a window of $&cycles periods
    quit 1
  end
  let spacing[pair] = (total_other - total) / cycles / period
  let pair = pair + 1
end

* FIGURES
let f_mhz = 1e-6 / period
let spacing_rise_deg = 360 * spacing[0]
let spacing_fall_deg = 360 * spacing[1]
let duty_clk0_pct = 100 * spacing[2]
let duty_clk90_pct = 100 * spacing[3]
let quad_error_deg = vecmax(abs(360 * spacing[0,1] - 90))
let duty_pct = duty_clk0_pct
if abs(duty_clk90_pct - 50) > abs(duty_clk0_pct - 50)
  let duty_pct = duty_clk90_pct
end
let ring_error_deg = vecmax(abs(360 * spacing[4,5] - 90))
let ring_duty_pct = 100 * spacing[6]
if abs(spacing[7] - 0.5) > abs(spacing[6] - 0.5)
  let ring_duty_pct = 100 * spacing[7]
end
let vi_offset_mv = 1000 * offset
echo band = $&code
echo vi_offset_mv = $&vi_offset_mv
echo f_mhz = $&f_mhz
echo spacing_rise_deg = $&spacing_rise_deg
echo spacing_fall_deg = $&spacing_fall_deg
echo duty_clk0_pct = $&duty_clk0_pct
echo duty_clk90_pct = $&duty_clk90_pct
echo quad_error_deg = $&quad_error_deg
echo duty_pct = $&duty_pct
echo ring_error_deg = $&ring_error_deg
echo ring_duty_pct = $&ring_duty_pct
rusage
.endc
.end
