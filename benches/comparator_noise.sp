imtick comparator noise at the latch input
* ------------------------------------------------------------------------------
* comparator_noise.sp  input-referred noise at the latch input
* ------------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/imtick_core.spice
.include ../cells/imtick_bias.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* KLU breaks .noise, so this deck uses the sparse solver
.options sparse

* ================================================================== circuit
* The inputs are the capacitor pair, set to the common mode through 100 Mohm
* that are kept out of the noise. EN is high, so the comparator is awake and
* armed. The latch feeds nothing back into the amplifiers, so its state at
* the operating point does not touch the estimate.
.param vcm=0.2 null=0

vdda    vdda      0         {vdd}
ipin    pin       0         {iref}
rpin    pin       0         1g
xbias   pin vbp vcp vbn vcg vbw vdda 0 imtick_bias

* bias wiring, as estimated for the top level
cwvbp   vbp       0         15f
cwvcp   vcp       0         15f
cwvbn   vbn       0         12f

vinp    drivep    0         dc {vcm+null} ac 1
vinm    drivem    0         dc {vcm}
rinp    drivep    c2        100meg noisy=0
rinm    drivem    c1        100meg noisy=0

ven     en        0         {vdd}
vdir    dir       0         0
* steering gates held off through kit buffers on VDDA, resets open
voff    off_drive 0         {vdd}
von     on_drive  0         0
xbgin1  gin1 off_drive vdda 0 sg13g2_buf_1
xbgin2  gin2 off_drive vdda 0 sg13g2_buf_1
xbging  ging off_drive vdda 0 sg13g2_buf_1
xbgrf1  grf1 off_drive vdda 0 sg13g2_buf_1
xbgrf2  grf2 off_drive vdda 0 sg13g2_buf_1
xbgrfg  grfg off_drive vdda 0 sg13g2_buf_1
xbrst1  rst1 on_drive  vdda 0 sg13g2_buf_1
xbrst2  rst2 on_drive  vdda 0 sg13g2_buf_1
xcore   vdda vdda c1 c2 gin1 gin2 ging grf1 grf2 grfg rst1 rst2 vcg dir en en out vbn vdda 0
+       imtick_core

* ================================================================== analysis
* The noise at the buffer output, the latch input and the last node that
* stays linear, is integrated from 27 kHz, the frame rate, to 1 GHz and
* divided by the gain to there at 1 kHz. Slower noise stays put within one
* conversion and cancels with the offset when the capacitor roles alternate.
* The integrals to 10 GHz and from 1 kHz are printed for the record.
*
* A mismatch sample can put tens of millivolts of offset on the buffer
* output, so each common mode first finds the INP shift that balances it, by
* bisection because a saturated stage makes a one-step estimate overshoot,
* and then takes the noise at that balance. At 0.01 V the pair's gate current
* through the 100 Mohm drive resistors adds up to about 10 mV to the shift.
.control
let noise_uv = 0
let noise_1khz_uv = 0
let noise_10ghz_uv = 0
let gain = 0
let gain_low_cm = 0
let bandwidth_mhz = 0
let low = 0
let referred = 0
let referred_1khz = 0
let referred_10ghz = 0
let bandwidth = 0
let offset = 0
let lower = 0
let upper = 0
let sign_lower = 0
let drive = 0
let missing = 0
foreach level 0.2 0.01 0.395
  alterparam vcm = $level
  alterparam null = 0
  reset
  * bisection on the INP shift over +-50 mV for a balanced buffer output
  let const.lower = -50e-3
  let const.upper = 50e-3
  let const.drive = $level + const.lower
  alter vinp dc = $&const.drive
  op
  let const.sign_lower = (v(xcore.xcomp.fastp) - v(xcore.xcomp.fastm)) gt 0
  let const.drive = $level + const.upper
  alter vinp dc = $&const.drive
  op
  if ((v(xcore.xcomp.fastp) - v(xcore.xcomp.fastm)) gt 0) eq const.sign_lower
    let const.missing = const.missing + 1
  end
  repeat 17
    let const.offset = (const.lower + const.upper) / 2
    let const.drive = $level + const.offset
    alter vinp dc = $&const.drive
    op
    if ((v(xcore.xcomp.fastp) - v(xcore.xcomp.fastm)) gt 0) eq const.sign_lower
      let const.lower = const.offset
    else
      let const.upper = const.offset
    end
  end
  let const.offset = (const.lower + const.upper) / 2
  let const.drive = $level + const.offset
  alter vinp dc = $&const.drive
  ac dec 20 1k 10g
  let response = mag((v(xcore.xcomp.fastp) - v(xcore.xcomp.fastm)) / (v(c2) - v(c1)))
  let const.low = response[0]
  let edge = const.low / sqrt(2)
  let rolloff = -1
  meas ac rolloff when response=$&edge fall=1
  if rolloff < 0
    let const.missing = const.missing + 1
  end
  let const.bandwidth = rolloff
  noise v(xcore.xcomp.fastp, xcore.xcomp.fastm) vinp dec 20 27k 1g
  let const.referred = onoise_total / const.low * 1e6
  noise v(xcore.xcomp.fastp, xcore.xcomp.fastm) vinp dec 20 27k 10g
  let const.referred_10ghz = onoise_total / const.low * 1e6
  noise v(xcore.xcomp.fastp, xcore.xcomp.fastm) vinp dec 20 1k 1g
  let const.referred_1khz = onoise_total / const.low * 1e6
  let offset_print = const.offset * 1e3
  echo "common mode $level V: offset $&offset_print mV, gain $&const.low, input $&const.referred uV rms from 27 kHz to 1 GHz, $&const.referred_10ghz uV rms to 10 GHz, $&const.referred_1khz uV rms from 1 kHz"
  let const.noise_uv = max(const.noise_uv, const.referred)
  let const.noise_10ghz_uv = max(const.noise_10ghz_uv, const.referred_10ghz)
  let const.noise_1khz_uv = max(const.noise_1khz_uv, const.referred_1khz)
  if $level = 0.2
    let const.gain = const.low
    let const.bandwidth_mhz = const.bandwidth / 1e6
  end
  if $level = 0.01
    let const.gain_low_cm = const.low
  end
end
setplot const

* a missing bandwidth fails every figure
if missing > 0
  echo "$&missing measurements did not happen"
  let noise_uv = 1e9
  let gain = 0
end
print noise_uv noise_10ghz_uv noise_1khz_uv gain gain_low_cm bandwidth_mhz
.endc
.end
