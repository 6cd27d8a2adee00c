imtick comparator preamp noise
* ------------------------------------------------------------------------------
* comparator_noise.sp  input-referred noise of the comparator preamp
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
* that are kept out of the noise. The latch is held in reset.
.param vcm=0.2

vdda    vdda      0         {vdd}
ipin    pin       0         {iref}
rpin    pin       0         1g
xbias   pin vbp vcp vbn vcg vbw vdda 0 imtick_bias

* bias wiring, as estimated for the top level
cwvbp   vbp       0         15f
cwvcp   vcp       0         15f
cwvbn   vbn       0         12f

vinp    drivep    0         dc {vcm} ac 1
vinm    drivem    0         dc {vcm}
rinp    drivep    c2        100meg noisy=0
rinm    drivem    c1        100meg noisy=0
xcap    c1 c2 0 imtick_capacitors
cwire1  c1        0         25f
cwire2  c2        0         25f

ven     en        0         0
vdir    dir       0         0
xcomp   c2 c1 dir en out vbn vdda 0 imtick_comparator

* ================================================================== analysis
* The preamp output noise is integrated from 27 kHz, the frame rate, to
* 1 GHz and divided by the preamp gain at 1 kHz. Slower noise stays put
* within one conversion and cancels with the offset when the capacitor
* roles alternate. The same integral from 1 kHz is printed for the record.
.control
let noise_uv = 0
let noise_1khz_uv = 0
let gain = 0
let bandwidth_mhz = 0
let low = 0
let referred = 0
let referred_1khz = 0
let bandwidth = 0
foreach level 0.2 0.01 0.395
  alterparam vcm = $level
  reset
  ac dec 20 1k 1g
  let response = mag((v(xcomp.outm) - v(xcomp.outp)) / (v(c2) - v(c1)))
  let const.low = response[0]
  let edge = const.low / sqrt(2)
  let rolloff = -1
  meas ac rolloff when response=$&edge fall=1
  let const.bandwidth = rolloff
  noise v(xcomp.outm, xcomp.outp) vinp dec 20 27k 1g
  let const.referred = onoise_total / const.low * 1e6
  noise v(xcomp.outm, xcomp.outp) vinp dec 20 1k 1g
  let const.referred_1khz = onoise_total / const.low * 1e6
  echo "common mode $level V: gain $&const.low, input $&const.referred uV rms from 27 kHz, $&const.referred_1khz uV rms from 1 kHz"
  let const.noise_uv = max(const.noise_uv, const.referred)
  let const.noise_1khz_uv = max(const.noise_1khz_uv, const.referred_1khz)
  if $level = 0.2
    let const.gain = const.low
    let const.bandwidth_mhz = const.bandwidth / 1e6
  end
end
setplot const
print noise_uv noise_1khz_uv gain bandwidth_mhz
.endc
.end
