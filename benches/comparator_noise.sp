imtick comparator noise through the gain stage
* ------------------------------------------------------------------------------
* comparator_noise.sp  input-referred noise of preamp and gain stage
* ------------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/imtick_comparator.spice
.include ../cells/imtick_capacitors.spice
.include ../cells/imtick_bias.spice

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
xcap    c1 c2 0 imtick_capacitors
cwire1  c1        0         25f
cwire2  c2        0         25f

ven     en        0         {vdd}
vdir    dir       0         0
xcomp   c2 c1 dir en out vbn vdda 0 imtick_comparator

* ================================================================== analysis
* The noise at the gain-stage output, the last stage that stays linear ahead
* of the latch, is integrated from 27 kHz, the frame rate, to 1 GHz and
* divided by the gain at 1 kHz. Slower noise stays put within one conversion
* and cancels with the offset when the capacitor roles alternate. The same
* integral from 1 kHz is printed for the record.
*
* A mismatch sample can put tens of millivolts of offset on the gain-stage
* output, so each common mode first moves INP by the input-referred offset
* and then takes the noise at the balance that this gives.
.control
let noise_uv = 0
let noise_1khz_uv = 0
let gain = 0
let gain_low_cm = 0
let bandwidth_mhz = 0
let low = 0
let referred = 0
let referred_1khz = 0
let bandwidth = 0
let offset = 0
let missing = 0
foreach level 0.2 0.01 0.395
  alterparam vcm = $level
  alterparam null = 0
  reset
  ac dec 20 1k 1g
  let response = mag((v(xcomp.midp) - v(xcomp.midm)) / (v(c2) - v(c1)))
  let const.low = response[0]
  op
  let const.offset = -(v(xcomp.midp) - v(xcomp.midm)) / const.low
  alterparam null = $&const.offset
  reset
  ac dec 20 1k 1g
  let response = mag((v(xcomp.midp) - v(xcomp.midm)) / (v(c2) - v(c1)))
  let const.low = response[0]
  let edge = const.low / sqrt(2)
  let rolloff = -1
  meas ac rolloff when response=$&edge fall=1
  if rolloff < 0
    let const.missing = const.missing + 1
  end
  let const.bandwidth = rolloff
  noise v(xcomp.midp, xcomp.midm) vinp dec 20 27k 1g
  let const.referred = onoise_total / const.low * 1e6
  noise v(xcomp.midp, xcomp.midm) vinp dec 20 1k 1g
  let const.referred_1khz = onoise_total / const.low * 1e6
  let offset_print = const.offset * 1e3
  echo "common mode $level V: offset $&offset_print mV, gain $&const.low, input $&const.referred uV rms from 27 kHz, $&const.referred_1khz uV rms from 1 kHz"
  let const.noise_uv = max(const.noise_uv, const.referred)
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
print noise_uv noise_1khz_uv gain gain_low_cm bandwidth_mhz
.endc
.end
