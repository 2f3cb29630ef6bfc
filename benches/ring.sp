ring oscillator frequency and gain over every band and the control window

* SUPPLY AND CODES
vsupply vdd 0 {vdd}
vinj inj 0 0
vband0 band0 0 pulse(0 {vdd} 70n 200p 200p 60n 120n)
vband1 band1 0 pulse(0 {vdd} 130n 200p 200p 120n 240n)
vband2 band2 0 pulse(0 {vdd} 250n 200p 200p 240n 480n)

* CONTROL VOLTAGE
* Each band gets 60 ns: vi sits 24 ns at -0.25 V from vmid while the band settles, then
* 10 ns at -0.20 V, 16 ns at +0.20 V and 10 ns at +0.25 V. Only the last 7 ns of each are
* measured. The 0.4 V step gets the longest of the three waits because vbp settles with a
* time constant of about 4 ns at ss. vi and vp are driven from ground at the operating point's
* vmid, because a source floating on vmid would push the gate charge of each step into it.
.param vmid_op=1.08
vbottom vi1 0 {vmid_op-0.25}
vstep1 vi2 vi1 pulse(0 0.05 34n 200p 200p 35.8n 60n)
vspan vi3 vi2 pulse(0 0.40 44n 200p 200p 25.8n 60n)
vstep2 vi vi3 pulse(0 0.05 60n 200p 200p 9.8n 60n)

* CORE
xbias vdd 0 ibn_pg ibn_cpi ibn_cpp ibn_vtoi vmid bias
vprop vp 0 pulse({vmid_op} {vmid_op} 0 200p 200p 1u 2u)
vzero zero 0 0
* vi_rst and copy_track are held high, as through band search, so both of the V-to-I's gate
* filters are bypassed. The bench steps vi in nanoseconds, and through a filter each step would
* kick the gates for tens of microseconds, where a part in lock moves vi slowly. The filters pass
* DC, so the frequencies read are those of a settled part.
xvtoi vdd 0 vi vp vmid ibn_vtoi vdd vdd vbp vtoi
xring vdd 0 vbp band0 band1 band2 inj p0 n0 p1 n1 p2 n2 p3 n3 vr ring
xbuf0 vdd 0 p0 n0 clk0 outbuf
xbuf1 vdd 0 p1 n1 clkdiv outbuf
xbuf2 vdd 0 p2 n2 clk90 outbuf
xbuf3 vdd 0 p3 n3 dummy outbuf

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
cdiv clkdiv 0 10f
cdummy dummy 0 2f
xpg ibn_pg ibn_pg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpi ibn_cpi ibn_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpp ibn_cpp ibn_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The ring starts from this unbalanced operating point.
.ic v(p0)=0 v(n0)={vdd}

.options method=trap

.control
set num_threads=1
op
let vmid_op = v(vmid)
let supply_op = v(vdd)
set own_vmid = "$&vmid_op"
set own_supply = "$&supply_op"
alterparam vmid_op = $&vmid_op
reset
tran 20p 490n 0 20p

* FREQUENCY OF EACH SEGMENT
let d = v(p1) - v(n1)
let n = length(time)
let da = d[0,n-2]
let db = d[1,n-1]
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let freq = vector(32) * 0
compose ends values 24n 34n 50n 60n
let segment = 0
while segment < 32
  let band = floor(segment / 4)
  let tb = 10n + 60n * band + ends[segment - 4 * band]
  let ta = tb - 7n
  let rising = (da le 0) * (db gt 0) * (t1 gt ta) * (t1 le tb)
  * Round the count, because mean times length can land just below a whole number.
  let count = floor(mean(rising) * length(rising) + 0.5)
  if count < 2
    echo error: ring stopped or too slow in segment $&segment
    quit 1
  end
  let tcross = t0 - da * (t1 - t0) / (db - da + 1 - rising)
  let first = vecmin(tcross * rising + (1 - rising))
  let last = vecmax(tcross * rising - (1 - rising))
  let freq[segment] = (count - 1) / (last - first) / 1e6
  let segment = segment + 1
end

* FIGURES
let window = (time gt 470n) * (time le 490n)
let vmid_v = mean(v(vmid) * window) / mean(window)
echo vmid_v = $&vmid_v
let overlap_min_pct = 1e3
let band = 0
while band < 8
  set name = "$&band"
  let flo = freq[4 * band]
  let fhi = freq[4 * band + 3]
  let kvlo = (freq[4 * band + 1] - flo) / 0.05
  let kvhi = (fhi - freq[4 * band + 2]) / 0.05
  echo f_b{$name}_lo_mhz = $&flo
  echo f_b{$name}_hi_mhz = $&fhi
  echo kv_b{$name}_lo_mhz_per_v = $&kvlo
  echo kv_b{$name}_hi_mhz_per_v = $&kvhi
  if band < 7
    let overlap = 100 * (fhi - freq[4 * band + 4]) / freq[4 * band + 4]
    if overlap < overlap_min_pct
      let overlap_min_pct = overlap
    end
  end
  let band = band + 1
end
let f_min_mhz = freq[0]
let f_max_mhz = freq[31]
echo f_min_mhz = $&f_min_mhz
echo f_max_mhz = $&f_max_mhz
echo overlap_min_pct = $&overlap_min_pct
* BAND FOR 800 MHZ AT THIS CORNER
let own_band = 0
let band = 1
while band < 8
  let fnow = 0.5 * (freq[4 * band + 1] + freq[4 * band + 2])
  let fbest = 0.5 * (freq[4 * own_band + 1] + freq[4 * own_band + 2])
  if abs(fnow - 800) < abs(fbest - 800)
    let own_band = band
  end
  let band = band + 1
end
set own_band_text = "$&own_band"
set tran_plot = $curplot
setplot const
destroy $tran_plot

* JOBS
* Jobs 0 to 3 run the 800 MHz band at this corner with vi at the window's ends and vp at vmid
* and 50 mV above it, for K_V on vp. Jobs 4 to 7 step through every band at vi = vmid at each
* extreme, which is what band search sees. The rest hold the band chosen at one extreme for
* 800 MHz and run it at the other extreme with vi at both ends of the window and at vmid.
* Each held-code job starts from its own operating point, so vbp needs no settling time.

* compose would read -40 105 as one difference
let temperatures = vector(4) * 0 + 105
let temperatures[0] = -40
let temperatures[2] = -40
compose supplies values 1.89 1.71 1.71 1.89
compose partners values 1 0 3 2
let levels = vector(4) * 0
let vms = vector(4) * 0
let vdds = vector(4) * 0
let mids = vector(32) * 0
let checks = vector(12) * 0
let chosen = vector(4) * 0
let own = $own_band_text
let jobs = 20
let job = 0
while job < jobs
  let sweep = (job ge 4) * (job lt 8)
  if job lt 4
    let vi_offset = 0.25 * (2 * floor(job / 2) - 1)
    let vp_offset = 0.05 * (job - 2 * floor(job / 2))
    let code = own
  end
  if sweep
    let place = job - 4
    let temperature = temperatures[place]
    let level = supplies[place]
    set temperature_text = "$&temperature"
    set level_text = "$&level"
    option temp = $temperature_text
    alter @vsupply[dc] = $level_text
    let vi_offset = 0
    let vp_offset = 0
    let code = 0
  end
  if job ge 8
    let check = floor((job - 8) / 3)
    let point = job - 8 - 3 * check
    let target = 800
    let pair = check
    let place = partners[pair]
    let temperature = temperatures[place]
    let level = supplies[place]
    set temperature_text = "$&temperature"
    set level_text = "$&level"
    option temp = $temperature_text
    alter @vsupply[dc] = $level_text
    let vi_offset = 0.25 * (point - 1)
    let vp_offset = 0
    let code = 0
    let band = 1
    while band < 8
      if abs(mids[8 * pair + band] - target) < abs(mids[8 * pair + code] - target)
        let code = band
      end
      let band = band + 1
    end
    let chosen[check] = code
  end

  * OPERATING POINT AND SOURCES
  * vmid is read once for each extreme, in its band sweep.
  if job lt 4
    set vm_text = $own_vmid
    set supply_text = $own_supply
  end
  if sweep
    op
    let vm = v(vmid)
    let supply = v(vdd)
    set vm_text = "$&vm"
    set supply_text = "$&supply"
    set op_plot = $curplot
    setplot const
    destroy $op_plot
    let vms[place] = $vm_text
    let vdds[place] = $supply_text
  end
  if job ge 8
    let vm = vms[place]
    let supply = vdds[place]
    set vm_text = "$&vm"
    set supply_text = "$&supply"
  end
  let level = $vm_text + vi_offset - 0.25
  alter @vbottom[dc] = $&level
  let level = $vm_text + vp_offset
  alter @vprop[pulse] = [ $&level $&level 0 200p 200p 1u 2u ]
  alter @vstep1[pulse] = [ 0 0 0 200p 200p 1u 2u ]
  alter @vspan[pulse] = [ 0.25 0.25 0 200p 200p 1u 2u ]
  alter @vstep2[pulse] = [ 0 0 0 200p 200p 1u 2u ]
  if sweep
    alter @vband0[pulse] = [ 0 $supply_text 20n 200p 200p 9.8n 20n ]
    alter @vband1[pulse] = [ 0 $supply_text 30n 200p 200p 19.8n 40n ]
    alter @vband2[pulse] = [ 0 $supply_text 50n 200p 200p 100n 200n ]
    let segments = 8
    let stop = 90n
  else
    let level = $supply_text * (code - 2 * floor(code / 2))
    alter @vband0[pulse] = [ $&level $&level 0 200p 200p 1u 2u ]
    let level = $supply_text * (floor(code / 2) - 2 * floor(code / 4))
    alter @vband1[pulse] = [ $&level $&level 0 200p 200p 1u 2u ]
    let level = $supply_text * floor(code / 4)
    alter @vband2[pulse] = [ $&level $&level 0 200p 200p 1u 2u ]
    let segments = 1
    let stop = 14n
  end
  set stop_text = "$&stop"
  tran 20p $stop_text 0 20p

  * FREQUENCY OF EACH WINDOW
  * A window with fewer than two crossings reads 0, which no band search would pick.
  let d = v(p1) - v(n1)
  let n = length(time)
  let da = d[0,n-2]
  let db = d[1,n-1]
  let t0 = time[0,n-2]
  let t1 = time[1,n-1]
  let found = vector(8) * 0
  let segment = 0
  while segment < segments
    let tb = stop - 10n * (segments - 1 - segment)
    let ta = tb - 6n + sweep * 1n
    let rising = (da le 0) * (db gt 0) * (t1 gt ta) * (t1 le tb)
    let count = floor(mean(rising) * length(rising) + 0.5)
    if count > 1
      let tcross = t0 - da * (t1 - t0) / (db - da + 1 - rising)
      let first = vecmin(tcross * rising + (1 - rising))
      let last = vecmax(tcross * rising - (1 - rising))
      let found[segment] = (count - 1) / (last - first) / 1e6
    end
    let segment = segment + 1
  end
  set found_list = ( $&found )
  set tran_plot = $curplot
  setplot const
  destroy $tran_plot
  if job lt 4
    let levels[job] = $found_list[1]
  end
  if sweep
    let segment = 0
    while segment < 8
      let item = segment + 1
      let mids[8 * place + segment] = $found_list[$&item]
      let segment = segment + 1
    end
  end
  if job ge 8
    if $found_list[1] eq 0
      echo error: ring stopped in margin job $&job
      quit 1
    end
    let checks[job - 8] = $found_list[1]
  end
  let job = job + 1
end

* K_V ON VP
if levels[0] * levels[2] eq 0
  echo error: ring stopped at a window end in band $&own
  quit 1
end
let kv_vp_lo_mhz_per_v = (levels[1] - levels[0]) / 0.05
let kv_vp_hi_mhz_per_v = (levels[3] - levels[2]) / 0.05
let kv_vp_lo_per_v = kv_vp_lo_mhz_per_v / levels[0]
let kv_vp_hi_per_v = kv_vp_hi_mhz_per_v / levels[2]
echo kv_vp_band = $&own
echo kv_vp_lo_mhz_per_v = $&kv_vp_lo_mhz_per_v
echo kv_vp_hi_mhz_per_v = $&kv_vp_hi_mhz_per_v
echo kv_vp_lo_per_v = $&kv_vp_lo_per_v
echo kv_vp_hi_per_v = $&kv_vp_hi_per_v

* WINDOW MARGIN
* The vi that meets the target comes from a parabola through the three points, and beyond
* the window's ends from the slope of the outer half.
set labels = ( cold_high hot_low cold_low hot_high )
let window_margin_mv = 1e3
let check = 0
while check < 4
  let target = 800
  let pair = check
  let f1 = checks[3 * check]
  let f2 = checks[3 * check + 1]
  let f3 = checks[3 * check + 2]
  if (f2 le f1) or (f3 le f2)
    echo error: frequency does not rise with vi in margin check $&check
    quit 1
  end
  let slope = (f3 - f1) / 0.5
  let curve = (f3 + f1 - 2 * f2) / 0.125
  if target gt f3
    let offset = 0.25 + (target - f3) * 0.25 / (f3 - f2)
  else
    if target lt f1
      let offset = -0.25 - (f1 - target) * 0.25 / (f2 - f1)
    else
      let offset = 2 * (target - f2) / (slope + sqrt(slope * slope + 4 * curve * (target - f2)))
    end
  end
  let margin = 1000 * (0.25 - abs(offset))
  let code = chosen[check]
  let from = pair + 1
  let to = partners[pair] + 1
  set from_label = $labels[$&from]
  set to_label = $labels[$&to]
  echo band_800_{$from_label} = $&code
  echo margin_800_{$from_label}_in_{$to_label}_mv = $&margin
  if margin < window_margin_mv
    let window_margin_mv = margin
  end
  let check = check + 1
end
echo window_margin_mv = $&window_margin_mv
rusage
.endc
.end
