* precharged_dff.sp: study flip-flop with a precharged middle stage against tspc_hs__dff_1
*
* Both schematics, without parasitics, at tt (1.80 V, 25 C) and ff (1.95 V,
* 125 C), 4 fF on Q, D edges of 50 ps (20 % to 80 %). Each flip-flop has its
* own CLK and D, so that the two slew searches share one transient.
*
* D to Q: Q is read in the cycle of each D edge over a scan of the skew from
* D to CLK (64 ps, then 16, 4 and 1 ps around the least), and the skew counts
* only when Q crosses VDD / 2 once and ends that cycle at the new value. Each
* D edge of each flip-flop has its own skew, so four scans share a transient.
* Clock to Q: D changes 1 ns ahead of the edge, CLK slew 50 ps.
* Held D: Q is held high, then low, through a rising CLK edge. The extremes
* of Q and y2 from the start of that edge to the start of the falling edge
* are printed at three CLK slews, and the largest CLK slew at which Q keeps
* to its side of VDD / 2 is searched between 0.02 ns and 3 ns.
*
* ngspice takes one model corner per circuit, so the control block writes
* the circuit of each corner to precharged_dff.cir and sources it.
* Run with: make case-precharged

.control
set num_threads=1

* A vector made after a transient belongs to that transient's plot and is
* gone after the next one, so every vector kept across runs is made here,
* in the constants plot
let supply = 0
let half = 0
let edge = 0
let start = 0
let width = 0
let least = vector(4)
let best = vector(4)
let centre = vector(4)
let open = vector(4)
let clock_q = vector(4)
let ok = vector(4)
let delay = vector(4)
let skew = vector(4)
let rising = vector(4)
let falling = vector(4)
let n = 0
let m = 0
let level = 0
let place = 0
let unit = 0
let j = 0
let r = 0
let f = 0
let fixed = vector(3)
let low = vector(2)
let high = vector(2)
let state = vector(2)
let slew = vector(2)
let pass = vector(2)
let ramp = vector(2)
let period = vector(2)
let drop = vector(2)
let h1 = vector(2)
let h2 = vector(2)
let l1 = vector(2)
let l2 = vector(2)
let stop = 0

foreach corner tt ff

  * corner
  strcmp other $corner tt
  if $other = 0
    set vdd = 1.80
    set temp = 25
  else
    set vdd = 1.95
    set temp = 125
  end

  * circuit
  echo precharged_dff against tspc_hs__dff_1 at $corner > precharged_dff.cir
  echo .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $corner >> precharged_dff.cir
  echo .include ../cells/tspc_hs__dff_1/tspc_hs__dff_1.spice >> precharged_dff.cir
  echo .include ../tests/cases/precharged_dff.spice >> precharged_dff.cir
  echo .temp $temp >> precharged_dff.cir
  echo .option method=gear reltol=1e-3 trtol=0.05 >> precharged_dff.cir
  echo vdd vpwr 0 $vdd >> precharged_dff.cir
  echo vclka clka 0 pulse(0 1 1n 0.1n 0.1n 1n 4n) >> precharged_dff.cir
  echo vclkb clkb 0 pulse(0 1 1n 0.1n 0.1n 1n 4n) >> precharged_dff.cir
  echo vda da 0 pwl(0 0 1 0) >> precharged_dff.cir
  echo vdb db 0 pwl(0 0 1 0) >> precharged_dff.cir
  echo xa da clka 0 0 vpwr vpwr qa tspc_hs__dff_1 >> precharged_dff.cir
  echo xb db clkb 0 0 vpwr vpwr qb precharged_dff >> precharged_dff.cir
  echo ca qa 0 4f >> precharged_dff.cir
  echo cb qb 0 4f >> precharged_dff.cir
  echo .end >> precharged_dff.cir
  source precharged_dff.cir

  let supply = $vdd
  let half = supply / 2
  let edge = 50p / 0.6

  *----------------------------------------------------------------------------
  * D to Q and clock to Q
  *----------------------------------------------------------------------------

  * CLK rises at 1, 5, 9 and 13 ns; D rises before 5 ns and falls before 13 ns
  let start = 1n - edge / 2
  let width = 2n - edge
  alter @vclka[pulse] = [ 0 $&supply $&start $&edge $&edge $&width 4n ]
  alter @vclkb[pulse] = [ 0 $&supply $&start $&edge $&edge $&width 4n ]

  * Order: dff_1 rising, dff_1 falling, precharged rising, precharged falling
  let least = vector(4) * 0 + 1
  let best = vector(4) * 0
  let open = vector(4) * 0
  let clock_q = vector(4) * 0 - 1

  * Run 0 is the clock to Q, runs 1 to 9 the coarse scan, then 8 runs at
  * each finer step around the least so far
  let n = 0
  while n lt 34
    if n eq 0
      let skew = vector(4) * 0 + 1n
    else
      if n lt 10
        let skew = vector(4) * 0 - 256p + (n - 1) * 64p
      else
        let m = n - 10
        let level = floor(m / 8)
        let place = m - 8 * level
        if place eq 0
          let centre = best
        end
        let j = place - 4
        if j ge 0
          let j = j + 1
        end
        let skew = centre + j * 16p / 4 ^ level
      end
    end

    let rising = 5n - skew
    let falling = 13n - skew
    let a1 = rising[0] - edge / 2
    let a2 = rising[0] + edge / 2
    let a3 = falling[1] - edge / 2
    let a4 = falling[1] + edge / 2
    let b1 = rising[2] - edge / 2
    let b2 = rising[2] + edge / 2
    let b3 = falling[3] - edge / 2
    let b4 = falling[3] + edge / 2
    alter @vda[pwl] = [ 0 0 $&a1 0 $&a2 $&supply $&a3 $&supply $&a4 0 ]
    alter @vdb[pwl] = [ 0 0 $&b1 0 $&b2 $&supply $&b3 $&supply $&b4 0 ]
    tran 1p 17n 0 50p

    * first crossing, a second crossing, and Q at the end of the cycle
    let ta_rise = -1
    let ta_fall = -1
    let tb_rise = -1
    let tb_fall = -1
    let sa_rise = -1
    let sa_fall = -1
    let sb_rise = -1
    let sb_fall = -1
    let from_a_rise = rising[0]
    let from_a_fall = falling[1]
    let from_b_rise = rising[2]
    let from_b_fall = falling[3]
    meas tran ta_rise when v(qa)=$&half rise=1 from=$&from_a_rise to=8.95n
    meas tran sa_rise when v(qa)=$&half cross=2 from=$&from_a_rise to=8.95n
    meas tran ea_rise find v(qa) at=8.95n
    meas tran ta_fall when v(qa)=$&half fall=1 from=$&from_a_fall to=16.95n
    meas tran sa_fall when v(qa)=$&half cross=2 from=$&from_a_fall to=16.95n
    meas tran ea_fall find v(qa) at=16.95n
    meas tran tb_rise when v(qb)=$&half rise=1 from=$&from_b_rise to=8.95n
    meas tran sb_rise when v(qb)=$&half cross=2 from=$&from_b_rise to=8.95n
    meas tran eb_rise find v(qb) at=8.95n
    meas tran tb_fall when v(qb)=$&half fall=1 from=$&from_b_fall to=16.95n
    meas tran sb_fall when v(qb)=$&half cross=2 from=$&from_b_fall to=16.95n
    meas tran eb_fall find v(qb) at=16.95n

    let ok[0] = (ta_rise gt 0) and (sa_rise lt 0) and (ea_rise gt half)
    let ok[1] = (ta_fall gt 0) and (sa_fall lt 0) and (ea_fall lt half)
    let ok[2] = (tb_rise gt 0) and (sb_rise lt 0) and (eb_rise gt half)
    let ok[3] = (tb_fall gt 0) and (sb_fall lt 0) and (eb_fall lt half)
    let delay[0] = ta_rise - rising[0]
    let delay[1] = ta_fall - falling[1]
    let delay[2] = tb_rise - rising[2]
    let delay[3] = tb_fall - falling[3]

    if n eq 0
      let clock_q = (delay - 1n) * ok + (ok - 1)
    end

    * a pass at the lowest skew leaves the least unbracketed
    let unit = 0
    while unit lt 4
      if ok[$&unit]
        if n eq 1
          let open[$&unit] = 1
        end
        if delay[$&unit] lt least[$&unit]
          let least[$&unit] = delay[$&unit]
          let best[$&unit] = skew[$&unit]
        end
      end
      let unit = unit + 1
    end
    let n = n + 1
  end

  let unit = 0
  foreach circuit dff_1 precharged
    let r = 2 * unit
    let f = r + 1
    if (open[$&r] or open[$&f] or least[$&r] ge 1 or least[$&f] ge 1 or clock_q[$&r] le 0 or clock_q[$&f] le 0)
      echo "precharged_dff: $corner $circuit has no bracketed least D to Q or no clock to Q"
    else
      let value = least[$&r] * 1e12
      echo "$corner $circuit d_to_q_rise_ps = $&value"
      let value = least[$&f] * 1e12
      echo "$corner $circuit d_to_q_fall_ps = $&value"
      let value = 1e12 * (least[$&r] + least[$&f] + abs(least[$&r] - least[$&f])) / 2
      echo "$corner $circuit d_to_q_ps = $&value"
      let value = best[$&r] * 1e12
      echo "$corner $circuit skew_rise_ps = $&value"
      let value = best[$&f] * 1e12
      echo "$corner $circuit skew_fall_ps = $&value"
      let value = clock_q[$&r] * 1e12
      echo "$corner $circuit clk_to_q_rise_ps = $&value"
      let value = clock_q[$&f] * 1e12
      echo "$corner $circuit clk_to_q_fall_ps = $&value"
    end
    let unit = unit + 1
  end

  *----------------------------------------------------------------------------
  * Held D through rising CLK edges
  *----------------------------------------------------------------------------

  * Q is held high through the second rising edge; D falls in the low phase
  * after it, and Q is held low through the fourth. Runs 0 to 2 are the
  * fixed slews, run 3 the highest slew, run 4 the lowest, then 12 halvings.
  let fixed = vector(3)
  let fixed[0] = 0.05n
  let fixed[1] = 0.2n
  let fixed[2] = 0.5n
  let low = vector(2) * 0 + 0.02n
  let high = vector(2) * 0 + 3n
  let state = vector(2) * 0
  let slew = vector(2) * 0
  let pass = vector(2) * 0
  let n = 0
  while n lt 17
    let unit = 0
    while unit lt 2
      if n lt 3
        let slew[$&unit] = fixed[$&n]
      else
        if n eq 3
          let slew[$&unit] = high[$&unit]
        else
          if n eq 4
            let slew[$&unit] = low[$&unit]
          else
            let slew[$&unit] = (low[$&unit] + high[$&unit]) / 2
          end
        end
        if state[$&unit] ne 0
          let slew[$&unit] = fixed[0]
        end
      end
      let unit = unit + 1
    end

    * clock, D and judged windows of each flip-flop
    let ramp = slew / 0.6
    let period = 2 * ramp + 4n
    let width = period / 2 - ramp
    let drop = 1n + 1.75 * period
    let drop1 = drop - 25p / 0.6
    let drop2 = drop + 25p / 0.6
    let h1 = 1n + period
    let h2 = 1n + 1.5 * period
    let l1 = 1n + 3 * period
    let l2 = 1n + 3.5 * period
    let stop = maximum(l2) + 0.1n
    let ra = ramp[0]
    let rb = ramp[1]
    let wa = width[0]
    let wb = width[1]
    let pa = period[0]
    let pb = period[1]
    let da1 = drop1[0]
    let da2 = drop2[0]
    let db1 = drop1[1]
    let db2 = drop2[1]
    alter @vclka[pulse] = [ 0 $&supply 1n $&ra $&ra $&wa $&pa ]
    alter @vclkb[pulse] = [ 0 $&supply 1n $&rb $&rb $&wb $&pb ]
    alter @vda[pwl] = [ 0 $&supply $&da1 $&supply $&da2 0 ]
    alter @vdb[pwl] = [ 0 $&supply $&db1 $&supply $&db2 0 ]
    tran 1p $&stop 0 50p

    let ha1 = h1[0]
    let ha2 = h2[0]
    let la1 = l1[0]
    let la2 = l2[0]
    let hb1 = h1[1]
    let hb2 = h2[1]
    let lb1 = l1[1]
    let lb2 = l2[1]
    meas tran qa_high min v(qa) from=$&ha1 to=$&ha2
    meas tran qa_low max v(qa) from=$&la1 to=$&la2
    meas tran ya_low max v(xa.y2) from=$&ha1 to=$&ha2
    meas tran ya_high min v(xa.y2) from=$&la1 to=$&la2
    meas tran qb_high min v(qb) from=$&hb1 to=$&hb2
    meas tran qb_low max v(qb) from=$&lb1 to=$&lb2
    meas tran yb_low max v(xb.y2) from=$&hb1 to=$&hb2
    meas tran yb_high min v(xb.y2) from=$&lb1 to=$&lb2
    let pass[0] = (qa_high gt half) and (qa_low lt half)
    let pass[1] = (qb_high gt half) and (qb_low lt half)

    if n lt 3
      let value = fixed[$&n] * 1e9
      set s = $&value
      echo "$corner dff_1 slew $s q_high_min_v = $&qa_high"
      echo "$corner dff_1 slew $s q_low_max_v = $&qa_low"
      echo "$corner dff_1 slew $s y2_low_max_v = $&ya_low"
      echo "$corner dff_1 slew $s y2_high_min_v = $&ya_high"
      echo "$corner precharged slew $s q_high_min_v = $&qb_high"
      echo "$corner precharged slew $s q_low_max_v = $&qb_low"
      echo "$corner precharged slew $s y2_low_max_v = $&yb_low"
      echo "$corner precharged slew $s y2_high_min_v = $&yb_high"
    end

    * state 1 bound, 2 floor, 3 searched
    let unit = 0
    while unit lt 2
      if state[$&unit] eq 0
        if n eq 3
          if pass[$&unit]
            let state[$&unit] = 1
          end
        end
        if n eq 4
          if not pass[$&unit]
            let state[$&unit] = 2
            let low[$&unit] = 0
          end
        end
        if n gt 4
          if pass[$&unit]
            let low[$&unit] = slew[$&unit]
          else
            let high[$&unit] = slew[$&unit]
          end
        end
      end
      let unit = unit + 1
    end
    let n = n + 1
  end

  let unit = 0
  foreach circuit dff_1 precharged
    if state[$&unit] eq 1
      let low[$&unit] = high[$&unit]
      echo "precharged_dff: $corner $circuit holds at 3 ns, the largest slew searched"
    end
    if state[$&unit] eq 2
      echo "precharged_dff: $corner $circuit fails at 0.02 ns, the least slew searched"
    end
    let value = floor(low[$&unit] * 1e12 + 1e-3) / 1000
    echo "$corner $circuit rise_hold_slew_ns = $&value"
    let unit = unit + 1
  end
end
.endc
.end
