* imtick analog blocks at their operating point
* ------------------------------------------------------------------------------
* blocks_op.sp  operating point of every analog block
* ------------------------------------------------------------------------------
* Included after the corner's models and the leaf cells. The steering and
* comparator gates are held as in CLEAR, with both capacitors in reset.
.param iin=250n

* supply, reference pin and photodiode
VDDA  vdda 0 {vdd}
IREF  iref 0 {iref}
RREF  iref 0 1g
IPD   vdda iin {iin}
CPD   iin vdda 4p

* trim code 16 through 10 kohm
VTRIM4 trim4_source 0 {vdd}
RTRIM4 trim4_source trim4 10k
RTRIM3 trim3 0 10k
RTRIM2 trim2 0 10k
RTRIM1 trim1 0 10k
RTRIM0 trim0 0 10k

* gates as in CLEAR: Iin and Iref to ground, resets on, comparator off
VGOFF  gate_off 0 {vdd}
VGON   gate_on  0 0
RGIN1  gate_off gin1 1k
RGIN2  gate_off gin2 1k
RGING  gate_on  ging 1k
RGRF1  gate_off grf1 1k
RGRF2  gate_off grf2 1k
RGRFG  gate_on  grfg 1k
RRST1  gate_off rst1 1k
RRST2  gate_off rst2 1k
RDIR   gate_on  dir  1k
REN    gate_on  en   1k
RFIRE  gate_on  fire 1k

* blocks
XBIAS  iref vbp vcp vbn vcg vbw vdda 0 imtick_bias
XREF   vbp vcp trim4 trim3 trim2 trim1 trim0 irefo vdda 0 imtick_reference
XSTEER iin irefo c1 c2 gin1 gin2 ging grf1 grf2 grfg rst1 rst2 vcg vdda 0 imtick_steering
XCAP   c1 c2 0 imtick_capacitors
XCOMP  c2 c1 dir en en compout vbn vdda 0 imtick_comparator
XLATCH compout event vbw vdda 0 imtick_oneshot
XPED   fire pedestal vbw vdda 0 imtick_oneshot

.control
op
print all
.endc
.end
