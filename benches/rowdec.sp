sitcrl rowdec: address to select delay through the row decoder into 16 word-line drivers

* decoder under test, both enables held high
xdec ab3 ab2 ab1 ab0 rdeg wreg
+ rsel_n15 rsel_n14 rsel_n13 rsel_n12 rsel_n11 rsel_n10 rsel_n9 rsel_n8
+ rsel_n7 rsel_n6 rsel_n5 rsel_n4 rsel_n3 rsel_n2 rsel_n1 rsel_n0
+ wsel_n15 wsel_n14 wsel_n13 wsel_n12 wsel_n11 wsel_n10 wsel_n9 wsel_n8
+ wsel_n7 wsel_n6 wsel_n5 wsel_n4 wsel_n3 wsel_n2 wsel_n1 wsel_n0
+ vdd vddp 0 sitcrl_rowdec

* one word-line driver on each row's selects, as in the macro
xdrv0 rsel_n0 wsel_n0 re0 re_n0 we0 we_n0 vdd vddp 0 sitcrl_wldrv
xdrv1 rsel_n1 wsel_n1 re1 re_n1 we1 we_n1 vdd vddp 0 sitcrl_wldrv
xdrv2 rsel_n2 wsel_n2 re2 re_n2 we2 we_n2 vdd vddp 0 sitcrl_wldrv
xdrv3 rsel_n3 wsel_n3 re3 re_n3 we3 we_n3 vdd vddp 0 sitcrl_wldrv
xdrv4 rsel_n4 wsel_n4 re4 re_n4 we4 we_n4 vdd vddp 0 sitcrl_wldrv
xdrv5 rsel_n5 wsel_n5 re5 re_n5 we5 we_n5 vdd vddp 0 sitcrl_wldrv
xdrv6 rsel_n6 wsel_n6 re6 re_n6 we6 we_n6 vdd vddp 0 sitcrl_wldrv
xdrv7 rsel_n7 wsel_n7 re7 re_n7 we7 we_n7 vdd vddp 0 sitcrl_wldrv
xdrv8 rsel_n8 wsel_n8 re8 re_n8 we8 we_n8 vdd vddp 0 sitcrl_wldrv
xdrv9 rsel_n9 wsel_n9 re9 re_n9 we9 we_n9 vdd vddp 0 sitcrl_wldrv
xdrv10 rsel_n10 wsel_n10 re10 re_n10 we10 we_n10 vdd vddp 0 sitcrl_wldrv
xdrv11 rsel_n11 wsel_n11 re11 re_n11 we11 we_n11 vdd vddp 0 sitcrl_wldrv
xdrv12 rsel_n12 wsel_n12 re12 re_n12 we12 we_n12 vdd vddp 0 sitcrl_wldrv
xdrv13 rsel_n13 wsel_n13 re13 re_n13 we13 we_n13 vdd vddp 0 sitcrl_wldrv
xdrv14 rsel_n14 wsel_n14 re14 re_n14 we14 we_n14 vdd vddp 0 sitcrl_wldrv
xdrv15 rsel_n15 wsel_n15 re15 re_n15 we15 we_n15 vdd vddp 0 sitcrl_wldrv

* supplies; VDDP stands for the header's output, switched on
vdd vdd 0 {vdd}
vvddp vddp 0 {vdd}
vbench vbench 0 {vdd}

* Address steps of 2 ns through 0 5 10 15 4 9 14 3 8 13 2 7 12 1 6 11 0: adding 5 changes
* both predecoders at every step, and every word is selected once and released once.
va0 a0 0 pwl(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0 6n 0 6.1n {vdd} 8n {vdd} 8.1n 0 10n 0 10.1n {vdd}
+ 12n {vdd} 12.1n 0 14n 0 14.1n {vdd} 16n {vdd} 16.1n 0 18n 0 18.1n {vdd} 20n {vdd} 20.1n 0
+ 22n 0 22.1n {vdd} 24n {vdd} 24.1n 0 26n 0 26.1n {vdd} 28n {vdd} 28.1n 0 30n 0 30.1n {vdd}
+ 32n {vdd} 32.1n 0)
va1 a1 0 pwl(0 0 4n 0 4.1n {vdd} 8n {vdd} 8.1n 0 12n 0 12.1n {vdd} 16n {vdd} 16.1n 0
+ 20n 0 20.1n {vdd} 24n {vdd} 24.1n 0 28n 0 28.1n {vdd} 32n {vdd} 32.1n 0)
va2 a2 0 pwl(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0 6n 0 6.1n {vdd} 10n {vdd} 10.1n 0 12n 0 12.1n {vdd}
+ 14n {vdd} 14.1n 0 18n 0 18.1n {vdd} 20n {vdd} 20.1n 0 22n 0 22.1n {vdd} 26n {vdd} 26.1n 0
+ 28n 0 28.1n {vdd} 30n {vdd} 30.1n 0)
va3 a3 0 pwl(0 0 4n 0 4.1n {vdd} 8n {vdd} 8.1n 0 10n 0 10.1n {vdd} 14n {vdd} 14.1n 0
+ 16n 0 16.1n {vdd} 20n {vdd} 20.1n 0 24n 0 24.1n {vdd} 26n {vdd} 26.1n 0 30n 0 30.1n {vdd}
+ 32n {vdd} 32.1n 0)

* address and enables through kit buffers on the bench supply
xbuf_a0 ab0 a0 vbench 0 sg13g2_buf_1
xbuf_a1 ab1 a1 vbench 0 sg13g2_buf_1
xbuf_a2 ab2 a2 vbench 0 sg13g2_buf_1
xbuf_a3 ab3 a3 vbench 0 sg13g2_buf_1
xbuf_rde rdeg vbench vbench 0 sg13g2_buf_1
xbuf_wre wreg vbench vbench 0 sg13g2_buf_1

.options method=gear reltol=1e-4
.csparam vdd_value={vdd}
.save v(ab0) v(ab1) v(ab2) v(ab3)
+ v(rsel_n0) v(rsel_n1) v(rsel_n2) v(rsel_n3) v(rsel_n4) v(rsel_n5) v(rsel_n6) v(rsel_n7)
+ v(rsel_n8) v(rsel_n9) v(rsel_n10) v(rsel_n11) v(rsel_n12) v(rsel_n13) v(rsel_n14) v(rsel_n15)
+ v(wsel_n0) v(wsel_n1) v(wsel_n2) v(wsel_n3) v(wsel_n4) v(wsel_n5) v(wsel_n6) v(wsel_n7)
+ v(wsel_n8) v(wsel_n9) v(wsel_n10) v(wsel_n11) v(wsel_n12) v(wsel_n13) v(wsel_n14) v(wsel_n15)
+ v(xdec.p0) v(xdec.p1) v(xdec.p2) v(xdec.p3) v(xdec.q0) v(xdec.q1) v(xdec.q2) v(xdec.q3)
* 20 ps steps: at slow, -40 C the worst select moved by 2 ps against 5 ps steps
.tran 20p 34n

.control
set num_threads=1
run
rusage time
let half = 0.5 * vdd_value
set olds = ( 0 5 10 15 4 9 14 3 8 13 2 7 12 1 6 11 )
set news = ( 5 10 15 4 9 14 3 8 13 2 7 12 1 6 11 0 )
let select_worst = 0
let predecode_worst = 0
let wrong = 0
let step = 1
foreach new $news
  set old = $olds[$&step]
  let t_step = 2n * step

  * reference: the earliest AB crossing among the bits that change
  let t_ab = t_step + 2n
  let weight = 1
  foreach bit 0 1 2 3
    let bit_old = floor($old / weight) % 2
    let bit_new = floor($new / weight) % 2
    if bit_old <> bit_new
      meas tran t_cross when v(ab$bit)=$&half cross=1 td=$&t_step
      if t_cross < t_ab
        let t_ab = t_cross
      end
    end
    let weight = weight * 2
  end

  * predecode lines: the new ones rise, the old ones fall
  let p_old = $old % 4
  let p_new = $new % 4
  let q_old = floor($old / 4)
  let q_new = floor($new / 4)
  set p_old = "$&p_old"
  set p_new = "$&p_new"
  set q_old = "$&q_old"
  set q_new = "$&q_new"
  foreach line p$p_new q$q_new
    meas tran t_line when v(xdec.$line)=$&half rise=1 td=$&t_step
    let delay = t_line - t_ab
    if delay > predecode_worst
      let predecode_worst = delay
    end
  end
  foreach line p$p_old q$q_old
    meas tran t_line when v(xdec.$line)=$&half fall=1 td=$&t_step
    let delay = t_line - t_ab
    if delay > predecode_worst
      let predecode_worst = delay
    end
  end

  * selects: the new word's fall, the old word's rise, read and write
  foreach phase rsel_n wsel_n
    meas tran t_on when v($phase$new)=$&half fall=1 td=$&t_step
    meas tran t_off when v($phase$old)=$&half rise=1 td=$&t_step
    let delay = t_on - t_ab
    if delay > select_worst
      let select_worst = delay
    end
    let delay = t_off - t_ab
    if delay > select_worst
      let select_worst = delay
    end
  end

  * every select settled as decoded, just before the next step
  let t_check = t_step + 1.9n
  foreach phase rsel_n wsel_n
    foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      meas tran v_check find v($phase$word) at=$&t_check
      if $word = $new
        if v_check > half
          let wrong = wrong + 1
        end
      else
        if v_check < half
          let wrong = wrong + 1
        end
      end
    end
  end
  let step = step + 1
end

let select_ns = select_worst * 1e9
let predecode_ns = predecode_worst * 1e9
echo "select_ns = $&select_ns"
echo "predecode_ns = $&predecode_ns"
echo "wrong_selects = $&wrong"
.endc
.end
