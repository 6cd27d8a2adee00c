* ------------------------------------------------------------------------------
* powerup_bias.spice  bias and reference alone from the supply ramp
* ------------------------------------------------------------------------------
* Included after the corner's models, which set vdd and iref, and after the cells.
* The supply, the bench reference and the trim pins are those of powerup.spice.
* VHOLD takes the reference's output current at the voltage that IREFO keeps
* in a frame.
.param trim=16 ramp=1u hold=0.7

* supply from zero behind 1 ohm
VDDA  vdda_source 0 pwl(0 0 {ramp} {vdd})
RDDA  vdda_source vdda 1

* bench reference
IREF  iref 0 pwl(0 0 {ramp} {iref})
RREF  iref 0 10g

* reference output, ramped with the supply so that no drain is forward biased
VHOLD irefo 0 pwl(0 0 {ramp} {hold})

* trim pins through 10 kohm, TRIM4 the most significant
VTRIM4 trim4_source 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
RTRIM4 trim4_source trim4 10k
VTRIM3 trim3_source 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
RTRIM3 trim3_source trim3 10k
VTRIM2 trim2_source 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
RTRIM2 trim2_source trim2 10k
VTRIM1 trim1_source 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
RTRIM1 trim1_source trim1 10k
VTRIM0 trim0_source 0 {vdd*(trim-2*floor(trim/2))}
RTRIM0 trim0_source trim0 10k

* blocks on the bias nets
* The one-shots are idle, and their 0.72 pF each on VBW sets that node's time
* constant. The core's gates on VBN and VCG are left out.
XBIAS  iref vbp vcp vbn vcg vbw vdda 0 imtick_bias
XREF   vbp vcp trim4 trim3 trim2 trim1 trim0 irefo vdda 0 imtick_reference
XLATCH 0 latch_pulse vbw vdda 0 imtick_oneshot
XPED   0 pedestal_pulse vbw vdda 0 imtick_oneshot

* wire loads of the top level
CW_VBP vbp 0 15f
CW_VCP vcp 0 15f
CW_VBN vbn 0 12f
CW_VBW vbw 0 12f
CW_VCG vcg 0 8f
