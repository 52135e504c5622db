Guelo maxrate bench, ring, outbuf and divider at the highest vprop the pump can drive
.csparam vddc = {vdd}

* a long up pulse in the acquisition gear saturates the pump sources near vdd - 0.25 V
.param headroom = 0.25

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
xbias vdd 0 bosc bpump blsi vcm bias
xlpump bpump bpump vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xllsi blsi blsi vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=2 m=2

* PUMPED VPROP
vpump vpsrc 0 {vdd - headroom}
rpump vpsrc vprop 1k

* BAND 63, FINE 1023: fine units 0 to 14 on, unit 15 selected with the lower segment full
vband0 band0 0 {vdd}
vband1 band1 0 {vdd}
vband2 band2 0 {vdd}
vband3 band3 0 {vdd}
vband4 band4 0 {vdd}
vband5 band5 0 {vdd}
vbandn0 bandn0 0 0
vbandn1 bandn1 0 0
vbandn2 bandn2 0 0
vbandn3 bandn3 0 0
vbandn4 bandn4 0 0
vbandn5 bandn5 0 0
vfine0 fine0 0 {vdd}
vfine1 fine1 0 {vdd}
vfine2 fine2 0 {vdd}
vfine3 fine3 0 {vdd}
vfine4 fine4 0 {vdd}
vfine5 fine5 0 {vdd}
vfinen0 finen0 0 0
vfinen1 finen1 0 0
vfinen2 finen2 0 0
vfinen3 finen3 0 0
vfinen4 finen4 0 0
vfinen5 finen5 0 0
vfon0 fon0 0 {vdd}
vfon1 fon1 0 {vdd}
vfon2 fon2 0 {vdd}
vfon3 fon3 0 {vdd}
vfon4 fon4 0 {vdd}
vfon5 fon5 0 {vdd}
vfon6 fon6 0 {vdd}
vfon7 fon7 0 {vdd}
vfon8 fon8 0 {vdd}
vfon9 fon9 0 {vdd}
vfon10 fon10 0 {vdd}
vfon11 fon11 0 {vdd}
vfon12 fon12 0 {vdd}
vfon13 fon13 0 {vdd}
vfon14 fon14 0 {vdd}
vfoff1 foff1 0 0
vfoff2 foff2 0 0
vfoff3 foff3 0 0
vfoff4 foff4 0 0
vfoff5 foff5 0 0
vfoff6 foff6 0 0
vfoff7 foff7 0 0
vfoff8 foff8 0 0
vfoff9 foff9 0 0
vfoff10 foff10 0 0
vfoff11 foff11 0 0
vfoff12 foff12 0 0
vfoff13 foff13 0 0
vfoff14 foff14 0 0
vfoff15 foff15 0 0
vfsel0 fsel0 0 0
vfsel1 fsel1 0 0
vfsel2 fsel2 0 0
vfsel3 fsel3 0 0
vfsel4 fsel4 0 0
vfsel5 fsel5 0 0
vfsel6 fsel6 0 0
vfsel7 fsel7 0 0
vfsel8 fsel8 0 0
vfsel9 fsel9 0 0
vfsel10 fsel10 0 0
vfsel11 fsel11 0 0
vfsel12 fsel12 0 0
vfsel13 fsel13 0 0
vfsel14 fsel14 0 0
vfsel15 fsel15 0 {vdd}

* ENABLE, START KICK AND RESTART, 100 ps edge through 1 kohm
* Each run starts from an operating point with en high, where vb and vprop sit at their running values
* and the outbuf coupling nodes at vtrip, and a 0.6 fC kick between the ring outputs sets the ring going.
* The divider sees a full-swing clock 1.1 ns later at ss, so restart falls at 3 ns. A start from standby
* needed about 10 ns before the clock reached the divider at ss, and its ring period fell by 3% over
* the first 30 ns.
ven ensrc 0 {vdd}
ren ensrc en 1k
ikick outn outp pwl(0 0 10p 20u 30p 20u 40p 0)
vrestart restartsrc 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
rrestart restartsrc restart 1k

* DIVIDE RATIO, set in the control block
vn0 n0src 0 0
vn1 n1src 0 0
vn2 n2src 0 0
vn3 n3src 0 0
vn4 n4src 0 0
rn0 n0src n0 1k
rn1 n1src n1 1k
rn2 n2src n2 1k
rn3 n3src n3 1k
rn4 n4src n4 1k

* RING, BUFFER AND DIVIDER
xosc vprop vcm bosc
+ band0 band1 band2 band3 band4 band5 bandn0 bandn1 bandn2 bandn3 bandn4 bandn5
+ fine0 fine1 fine2 fine3 fine4 fine5 finen0 finen1 finen2 finen3 finen4 finen5
+ fon0 fon1 fon2 fon3 fon4 fon5 fon6 fon7 fon8 fon9 fon10 fon11 fon12 fon13 fon14
+ foff1 foff2 foff3 foff4 foff5 foff6 foff7 foff8 foff9 foff10 foff11 foff12 foff13 foff14 foff15
+ fsel0 fsel1 fsel2 fsel3 fsel4 fsel5 fsel6 fsel7 fsel8 fsel9 fsel10 fsel11 fsel12 fsel13 fsel14 fsel15
+ en en outp outn vdd 0 osc
xbuf outp outn en clk vdd 0 outbuf
xdiv clk n0 n1 n2 n3 n4 en restart fdiv vdd 0 div
cclk clk 0 50f

* Gmin stepping at ss once settled on a false operating point with vprop at -53 V and vcm at 3.4 V,
* where the kit's xhigh bodies turn negative; the nodeset keeps Newton near the real one.
.nodeset v(vprop)=1.5 v(vcm)=0.9 v(xosc.vtap)=1.2 v(xosc.s1)=0.6 v(xosc.s2)=0.4 v(xosc.pd)=0.8
* With en high at the operating point, gmin stepping at ss at N = 12 drove the outbuf's coupling node gb
* until the kit's xhigh body model overflowed, which voids the run, so the coupling nodes start at vtrip.
* Every operating point goes straight to gmin stepping, as in the osc bench.
.nodeset v(xbuf.ga)=0.9 v(xbuf.gb)=0.9

.option method=trap noopiter
.control
set num_threads=1

* MEASURE RING AND DIVIDER
let ratios = vector(2)
let ratios[0] = 12
let ratios[1] = 20
let fring = 0 * vector(2)
let vpropavg = vector(2)
let bad = vector(2)
let periods = vector(2)
let vhalf = vddc / 2
let trelease = 3.1e-9

* at least 6 whole fdiv periods, that is 7 edges, even for a ring at 1.6 GHz
let needed = 7
let maxedges = 12

let j = 0
while j < 2
  let n = ratios[j]
  let k = 0
  while k < 5
    let bit = (floor(n / 2^k) - 2 * floor(n / 2^(k + 1))) * vddc
    alter vn{$&k} dc = $&bit
    let k = k + 1
  end
  let tstop = trelease + (needed * n + 1) / 1.6e9 + 2e-9
  tran 20p $&tstop 0 20p

* RING PERIOD
* A ring that does not run keeps tring at zero, so it reads 0 MHz and every divider
* period counts as miscounted.
  let tring = 0
  let d = v(outp) - v(outn)
  meas tran tr1 when d=0 rise=1 from=$&trelease
  meas tran tr2 when d=0 rise=2 from=$&trelease
  meas tran trl when d=0 rise=LAST
  let nring = floor((trl - tr1) / (tr2 - tr1) + 0.5)
  let tring = (trl - tr1) / nring
  if tring > 0
    let fring[j] = 1e-6 / tring
  end
  meas tran vpm avg v(vprop) from=$&trelease to=$&tstop
  let vpropavg[j] = vpm

* FDIV EDGES, counted on the samples so that no edge measure can fail
* A missing fdiv or an empty run leaves nedge at zero.
  let nedge = 0
  let high = v(fdiv) gt vhalf
  let last = length(high) - 1
  let after = time ge trelease
  let rising = (high[1,$&last] gt high[0,$&last - 1]) * after[1,$&last]
  let nedge = floor(mean(rising) * length(rising) + 0.5)

* a missing edge counts as a miscounted period
  let miss = 0
  if nedge < needed
    let miss = needed - nedge
  end
  let nuse = nedge
  if nuse > maxedges
    let nuse = maxedges
  end

* FDIV PERIODS AGAINST N RING PERIODS
  let e = 1
  while e <= nuse
    meas tran te{$&e} when v(fdiv)=$&vhalf rise=$&e from=$&trelease
    let e = e + 1
  end
  let e = 2
  while e <= nuse
    let p = e - 1
    let span = te{$&e} - te{$&p}
    if abs(span - n * tring) > tring / 2
      let miss = miss + 1
    end
    let e = e + 1
  end
  let bad[j] = miss
  let periods[j] = nuse - 1
  if nuse < 1
    let periods[j] = 0
  end
  let fj = fring[j]
  echo "ratio $&n: ring $&fj MHz, $&nedge fdiv edges, $&miss miscounted"

  destroy all
  let j = j + 1
end

* FIGURES
let f_max_mhz = fring[0]
if fring[1] < f_max_mhz
  let f_max_mhz = fring[1]
end
let div_miscount = bad[0] + bad[1]
let div_periods = periods[0] + periods[1]
let vprop_v = vpropavg[0]
echo "f_max_mhz = $&f_max_mhz"
echo "div_miscount = $&div_miscount"
echo "div_periods = $&div_periods"
echo "vprop_v = $&vprop_v"
* END MEASURE
rusage time
.endc
.end
