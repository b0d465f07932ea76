* toksum row decoder, every (A, B) pair
* ----------------------------------------------------------------------------
* decoder.sp  exhaustive decode and word-line timing
* ----------------------------------------------------------------------------

.include ../macro/decoder.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vvddp vddp 0 {vdd}
vvddb vddb 0 {vdd}
vvss  vss  0 0

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Pair p = 16 A + B is applied from 0.5 ns + p x 1.2 ns, so bit j toggles
* every 2^j pairs and each PWL repeats from its second point. WLE rises
* 0.7 ns into a pair and falls as the next pair is applied. That is safe
* because a new address reaches the word-line NAND five gates after WLE.
vb0    b0_in    0 pwl(0 0 0.525n 0   1.675n 0   1.725n {vdd}   2.875n {vdd}   2.925n 0) r=0.525n
vb1    b1_in    0 pwl(0 0 0.525n 0   2.875n 0   2.925n {vdd}   5.275n {vdd}   5.325n 0) r=0.525n
vb2    b2_in    0 pwl(0 0 0.525n 0   5.275n 0   5.325n {vdd}  10.075n {vdd}  10.125n 0) r=0.525n
vb3    b3_in    0 pwl(0 0 0.525n 0  10.075n 0  10.125n {vdd}  19.675n {vdd}  19.725n 0) r=0.525n
va0    a0_in    0 pwl(0 0 0.525n 0  19.675n 0  19.725n {vdd}  38.875n {vdd}  38.925n 0) r=0.525n
va1    a1_in    0 pwl(0 0 0.525n 0  38.875n 0  38.925n {vdd}  77.275n {vdd}  77.325n 0) r=0.525n
va2    a2_in    0 pwl(0 0 0.525n 0  77.275n 0  77.325n {vdd} 154.075n {vdd} 154.125n 0) r=0.525n
va3    a3_in    0 pwl(0 0 0.525n 0 154.075n 0 154.125n {vdd} 307.675n {vdd} 307.725n 0) r=0.525n
vwle   wle_in   0 pwl(0 0 0.525n 0   1.175n 0   1.225n {vdd}   1.675n {vdd}   1.725n 0) r=0.525n

* CLAMP rises 0.3 ns into one extra pair after the 256, (A, B) = (0, 0),
* while WLE still pulses.
vclamp clamp_in 0 pwl(0 0 307.975n 0 308.025n {vdd})

* input buffers, bench supply
xba0  a0    a0_in    vddb vss sg13g2_buf_2
xba1  a1    a1_in    vddb vss sg13g2_buf_2
xba2  a2    a2_in    vddb vss sg13g2_buf_2
xba3  a3    a3_in    vddb vss sg13g2_buf_2
xbb0  b0    b0_in    vddb vss sg13g2_buf_2
xbb1  b1    b1_in    vddb vss sg13g2_buf_2
xbb2  b2    b2_in    vddb vss sg13g2_buf_2
xbb3  b3    b3_in    vddb vss sg13g2_buf_2
* WLE comes from a buffer of about the control's WLE driver (10/6 um),
* since sixteen row gates load it.
xbwle wle   wle_in   vddb vss sg13g2_buf_8
xbcl  clamp clamp_in vddb vss sg13g2_buf_2

* ----------------------------------------------------------------------------
* Decoder
* ----------------------------------------------------------------------------
xdec a0 a1 a2 a3 b0 b1 b2 b3 wle clamp
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddp vss decoder

* ----------------------------------------------------------------------------
* Word-line loads
* ----------------------------------------------------------------------------
* One nMOS gate of 32 x 0.20 um stands for the 32 access devices of a row.
xload0  vss wl0  vss vss sg13_lv_nmos w=6.4u l=0.13u
xload1  vss wl1  vss vss sg13_lv_nmos w=6.4u l=0.13u
xload2  vss wl2  vss vss sg13_lv_nmos w=6.4u l=0.13u
xload3  vss wl3  vss vss sg13_lv_nmos w=6.4u l=0.13u
xload4  vss wl4  vss vss sg13_lv_nmos w=6.4u l=0.13u
xload5  vss wl5  vss vss sg13_lv_nmos w=6.4u l=0.13u
xload6  vss wl6  vss vss sg13_lv_nmos w=6.4u l=0.13u
xload7  vss wl7  vss vss sg13_lv_nmos w=6.4u l=0.13u
xload8  vss wl8  vss vss sg13_lv_nmos w=6.4u l=0.13u
xload9  vss wl9  vss vss sg13_lv_nmos w=6.4u l=0.13u
xload10 vss wl10 vss vss sg13_lv_nmos w=6.4u l=0.13u
xload11 vss wl11 vss vss sg13_lv_nmos w=6.4u l=0.13u
xload12 vss wl12 vss vss sg13_lv_nmos w=6.4u l=0.13u
xload13 vss wl13 vss vss sg13_lv_nmos w=6.4u l=0.13u
xload14 vss wl14 vss vss sg13_lv_nmos w=6.4u l=0.13u
xload15 vss wl15 vss vss sg13_lv_nmos w=6.4u l=0.13u

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* The 10 ps step is only the grid that linearize samples on, and tmax lets
* the solver take longer steps between edges. reltol is relaxed to the
* ngspice default for this bench alone, which keeps the 256 pairs to a few
* minutes. Over the first 33 pairs it moved WLE to WL by 1.1% and the
* decode time by 1.6% against reltol=1e-4.
.option reltol=1e-3
.save v(vddp) v(wle) v(b0)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
+ v(xdec.xrow0.match) v(xdec.xrow1.match) v(xdec.xrow2.match) v(xdec.xrow3.match)
+ v(xdec.xrow4.match) v(xdec.xrow5.match) v(xdec.xrow6.match) v(xdec.xrow7.match)
+ v(xdec.xrow8.match) v(xdec.xrow9.match) v(xdec.xrow10.match) v(xdec.xrow11.match)
+ v(xdec.xrow12.match) v(xdec.xrow13.match) v(xdec.xrow14.match) v(xdec.xrow15.match)
.tran 10p 308.9n 0 100p

.control
run
linearize

* timing grid
let step   = time[1] - time[0]
let index  = vector(length(time))
let start  = 0.5n
let period = 1.2n
let half   = vddp[0]/2
let high   = 0.8*vddp[0]
let low    = 0.2*vddp[0]

let errors        = 0
let wle_to_wl     = 0
let wl_fall       = 0
let decode        = 0
let previous      = -1
let previous_good = 0

* each pair
let pair = 0
while pair < 256
  let a     = floor(pair/16)
  let b     = pair - 16*a
  let k     = a + b - 16*floor((a + b)/16)
  let begin = start + pair*period
  let first = floor(begin/step)
  let last  = floor((begin + period)/step)

* The selected line must be low until WLE rises and high just before WLE
* falls, and every other line low throughout. A line still high as the
* pair begins is the tail of the pair before, judged there, so it is given
* 0.6 ns to fall (about 0.5 ns at ss).
  let good = 1
  let line = 0
  while line < 16
    set name = "wl$&line"
    let wave = $name
    let from = first
    if wave[$&first] > low
      let from = floor((begin + 0.6n)/step)
    end
    if line = k
      let before = floor((begin + 0.6n)/step)
      let sample = floor((begin + 1.1n)/step)
      if vecmax(wave[$&from,$&before]) > low
        let errors = errors + 1
        let good = 0
      else
        if wave[$&sample] < high
          let errors = errors + 1
          let good = 0
        end
      end
    else
      if vecmax(wave[$&from,$&last]) > low
        let errors = errors + 1
        let good = 0
      end
    end
    let line = line + 1
  end

* timing, correct pairs only
  if good = 1

* WLE to the selected line at 50%
    let inside = (index ge floor((begin + 0.5n)/step)) * (index le floor((begin + 1.1n)/step))
    let i      = vecmax(index*inside*(wle lt half))
    let rise   = time[i] + step*(half - wle[i])/(wle[i+1] - wle[i])
    set name = "wl$&k"
    let wave  = $name
    let i     = vecmax(index*inside*(wave lt half))
    let delay = time[i] + step*(half - wave[i])/(wave[i+1] - wave[i]) - rise
    if delay > wle_to_wl
      let wle_to_wl = delay
    end

* WLE falling to the selected line falling, as the next pair begins
    let inside = (index ge floor((begin + period - 0.2n)/step)) * (index le floor((begin + period + 0.6n)/step))
    let i      = vecmax(index*inside*(wle gt half))
    let drop   = time[i] + step*(half - wle[i])/(wle[i+1] - wle[i])
    let i      = vecmax(index*inside*(wave gt half))
    let delay  = time[i] + step*(half - wave[i])/(wave[i+1] - wave[i]) - drop
    if delay > wl_fall
      let wl_fall = delay
    end

* B0 edge to the new match up and the old match down
    if previous_good = 1
      let inside = (index ge floor((begin - 0.2n)/step)) * (index le floor((begin + 1.1n)/step))
      let final  = b0[floor((begin + 1.1n)/step)] gt half
      let i      = vecmax(index*inside*((b0 gt half) ne final))
      let edge   = time[i] + step*(half - b0[i])/(b0[i+1] - b0[i])
      set name = "xdec.xrow$&k"
      let wave   = {$name}.match
      let i      = vecmax(index*inside*(wave lt half))
      let settle = time[i] + step*(half - wave[i])/(wave[i+1] - wave[i])
      set name = "xdec.xrow$&previous"
      let wave   = {$name}.match
      let i      = vecmax(index*inside*(wave gt half))
      let fall   = time[i] + step*(half - wave[i])/(wave[i+1] - wave[i])
      if fall > settle
        let settle = fall
      end
      if settle - edge > decode
        let decode = settle - edge
      end
    end
  end

  let previous      = k
  let previous_good = good
  let pair = pair + 1
end

* clamp stretch, every line held low while WLE is high
let clamp_errors = 0
let begin = start + 256*period
let first = floor((begin + 0.6n)/step)
let last  = floor((begin + 1.15n)/step)
let line = 0
while line < 16
  set name = "wl$&line"
  let wave = $name
  if vecmax(wave[$&first,$&last]) > low
    let clamp_errors = clamp_errors + 1
  end
  let line = line + 1
end

let wle_to_wl_ns = wle_to_wl*1e9
let decode_ns    = decode*1e9
let wl_fall_ns   = wl_fall*1e9
echo "errors = $&errors"
echo "clamp_errors = $&clamp_errors"
echo "wle_to_wl_ns = $&wle_to_wl_ns"
echo "wle_to_wl_fall_ns = $&wl_fall_ns"
echo "decode_ns = $&decode_ns"

* Word-line edge, 10 to 90%, on pairs 1 and 2 run again with a 5 ps step
* limit, because the main run takes only three or four steps across an
* edge and so draws it slower than it is.
option reltol=1e-4
tran 2p 4.1n 0 5p
linearize
let step    = time[1] - time[0]
let index   = vector(length(time))
let start   = 0.5n
let period  = 1.2n
let wl_rise = 0
let pair = 1
while pair < 3
  let begin  = start + pair*period
  let inside = (index ge floor((begin + 0.5n)/step)) * (index le floor((begin + 1.1n)/step))
  set name = "wl$&pair"
  let wave   = $name
  let i      = vecmax(index*inside*(wave lt 0.1*vddp[0]))
  let bottom = time[i] + step*(0.1*vddp[0] - wave[i])/(wave[i+1] - wave[i])
  let i      = vecmax(index*inside*(wave lt 0.9*vddp[0]))
  let top    = time[i] + step*(0.9*vddp[0] - wave[i])/(wave[i+1] - wave[i])
  if top - bottom > wl_rise
    let wl_rise = top - bottom
  end
  let pair = pair + 1
end
let wl_rise_ns = wl_rise*1e9
echo "wl_rise_ns = $&wl_rise_ns"
.endc

.end
