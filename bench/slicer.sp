* ------------------------------------------------------------------
* slicer.sp : slicer offset before and after trim
* ------------------------------------------------------------------
.option reltol=1e-4

* ==================================================================
* Stimulus
* ==================================================================
* Each run holds two decisions on the same input, and q is read at its
* end, 2.4 ns, so no measure can keep an old value.
.param vcm={vdd-0.35} vd=0 code=16
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)}

Vdd  vdd  0 {vdd}
Vip  sip  0 {vcm+vd/2}
Vin  sin  0 {vcm-vd/2}
Rip  sip  ip  500
Rin  sin  in  500
Vref sref 0   {vcm}
Rrp  sref rp  5k
Rrn  sref rn  5k
Crp  rp   0   1p
Crn  rn   0   1p
Vck  sck  0   pulse(0 {vdd} 0.6n 60p 60p 565p 1.25n)
Rck  sck  ck  50
Vt0  t0   0   {vdd*b0}
Vt1  t1   0   {vdd*b1}
Vt2  t2   0   {vdd*b2}
Vt3  t3   0   {vdd*b3}
Vt4  t4   0   {vdd*b4}

Xdut ip in rp rn t0 t1 t2 t3 t4 ck q qb vdd 0 rx_slicer
Cq   q    0   5f
Cqb  qb   0   5f

.control
set num_threads=1

* ==================================================================
* Trim search at zero input
* ==================================================================
* Bit 4 down to bit 0, each kept while the slicer decides one, as
* bq_lane runs it, so the result is the highest code still deciding
* one (0 when even code 0 decides zero).
alterparam vd = 0
set trained = 0
foreach weight 16 8 4 2 1
  let trial = $trained + $weight
  set code = $&trial
  alterparam code = $code
  reset
  tran 10p 2.4n
  let qa = v(q)[length(v(q)) - 1]
  if qa > 0.5
    set trained = $code
  end
  destroy all
end
let above = $trained + 1
set next = $&above
if $trained > 30
  set next = 30
end

* ==================================================================
* Thresholds
* ==================================================================
* Bisection on the input over +-300 mV to 0.3 mV. The trained code and
* the next code up (30 at code 31) are searched only where they are not
* one of the three codes always needed.
set job = 0
foreach c 16 0 31 $trained $next
  set search = 1
  if $job > 2
    if $c = 16
      set value = $off16
      set search = 0
    end
    if $c = 0
      set value = $off0
      set search = 0
    end
    if $c = 31
      set value = $off31
      set search = 0
    end
  end
  if $search = 1
    alterparam code = $c
    set lo = -0.3
    set hi = 0.3
    repeat 11
      let mid = ($lo + $hi)/2
      set vmid = $&mid
      alterparam vd = $vmid
      reset
      tran 10p 2.4n
      let qa = v(q)[length(v(q)) - 1]
      if qa > 0.5
        set hi = $vmid
      else
        set lo = $vmid
      end
      destroy all
    end
    let offset = 500*($lo + $hi)
    set value = $&offset
  end
  if $job = 0
    set off16 = $value
  end
  if $job = 1
    set off0 = $value
  end
  if $job = 2
    set off31 = $value
  end
  if $job = 3
    set offtrained = $value
  end
  if $job = 4
    set offnext = $value
  end
  let count = $job + 1
  set job = $&count
end

* ==================================================================
* Figures
* ==================================================================
let untrimmed = abs($off16)
let residual = abs($offtrained)
let step = ($off31 - $off0)/31
let range_low = $off16 - $off0
let range_high = $off31 - $off16
echo offset_untrimmed_mv = $&untrimmed
echo offset_trimmed_mv = $&residual
echo trim_step_mv = $&step
echo trim_range_low_mv = $&range_low
echo trim_range_high_mv = $&range_high
echo "Threshold at code $trained: $offtrained mV, at code $next: $offnext mV"

* ------------------------------------------------------------------
* CPU time
* ------------------------------------------------------------------
* read from /proc as in driver.sp, under a name that is no figure
set procstat = ( `cat /proc/$$/stat` )
let cpu_time = ($procstat[14] + $procstat[15] + $procstat[16] + $procstat[17])/100
echo "Run CPU time (seconds) = $&cpu_time"
.endc
.end
