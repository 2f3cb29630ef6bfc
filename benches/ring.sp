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
* time constant of about 4 ns at ss. vi is driven from ground at the operating point's vmid,
* because a source floating on vmid would push the gate charge of each step into it.
.param vmid_op=1.08
vbottom vi1 0 {vmid_op-0.25}
vstep1 vi2 vi1 pulse(0 0.05 34n 200p 200p 35.8n 60n)
vspan vi3 vi2 pulse(0 0.40 44n 200p 200p 25.8n 60n)
vstep2 vi vi3 pulse(0 0.05 60n 200p 200p 9.8n 60n)

* CORE
xbias vdd 0 ibn_pg ibn_cpi ibn_cpp ibn_vtoi vmid bias
xvtoi vdd 0 vi vmid vmid ibn_vtoi vbp vtoi
xring vdd 0 vbp band0 band1 band2 inj p0 n0 p1 n1 p2 n2 p3 n3 vr ring
xbuf0 vdd 0 p0 n0 clk0 outbuf
xbuf1 vdd 0 p1 n1 clkdiv outbuf
xbuf2 vdd 0 p2 n2 clk90 outbuf
xbuf3 vdd 0 p3 n3 dummy outbuf

* LOADS
xload0 clk0 0 0 vdd vdd clk0_buf sky130_fd_sc_hd__clkbuf_16
xload90 clk90 0 0 vdd vdd clk90_buf sky130_fd_sc_hd__clkbuf_16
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
rusage
.endc
.end
