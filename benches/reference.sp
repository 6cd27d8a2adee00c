imtick reference trim range and drift
* ------------------------------------------------------------------------------
* reference.sp  trim range and drift of the reference mirror
* ------------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/imtick_bias.spice
.include ../cells/imtick_reference.spice
.include ../cells/imtick_core.spice

* --------------------------------------------------------------------- stimulus
.param t4=1 t3=0 t2=0 t1=0 t0=0
.param vhold=0.3

* supplies, the bias block on its own to read its current
vdda   vdda  0  {vdd}
vbias  vddb  0  {vdd}

* reference pin
* The bench reference is a cascoded sink of 10 Gohm. The pin sits one VSG
* below VDDA, so the source's resistance turns a supply step into a current
* step (0.1 % of Iref for 0.12 V at 1 Gohm).
vpin   iref  pin  0
ipin   pin   0  {iref}
rpin   pin   0  10g

* trim pins
vtrim4 trim4x 0 {t4*vdd}
vtrim3 trim3x 0 {t3*vdd}
vtrim2 trim2x 0 {t2*vdd}
vtrim1 trim1x 0 {t1*vdd}
vtrim0 trim0x 0 {t0*vdd}
rtrim4 trim4x trim4 10k
rtrim3 trim3x trim3 10k
rtrim2 trim2x trim2 10k
rtrim1 trim1x trim1 10k
rtrim0 trim0x trim0 10k

* Iin goes to VSS, Iref to C1, C2 is held in reset
iin    vdda  iin  2.5e-7
cpd    iin   vdda 4p
vlo    lo    0    0
vhi    hi    0    {vdd}
rgin1  hi    gin1 10k
rgin2  hi    gin2 10k
rging  lo    ging 10k
rgrf1  lo    grf1 10k
rgrf2  hi    grf2 10k
rgrfg  hi    grfg 10k
rrst1  lo    rst1 10k
rrst2  hi    rst2 10k

* C1 held at a capacitor level through the Iref branch
vdrain drain 0    {vhold}
rdrain drain c1   10k

* ---------------------------------------------------------------------- circuit
xbias  iref vbp vcp vbn vcg vbw vddb 0 imtick_bias
xref   vbp vcp trim4 trim3 trim2 trim1 trim0 irefo vdda 0 imtick_reference
xcore  iin irefo c1 c2 gin1 gin2 ging grf1 grf2 grfg rst1 rst2 vcg lo lo lo out vbn vdda 0 imtick_core
cout   out   0    3f

* VBN and VBW against one 1u x 2u nMOS diode at the reference current
idiode vdda  ndio {iref}
xdiode ndio  ndio 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vprd   prd   0    0.3
xprd   prd   ndio 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vprn   prn   0    0.3
xprn   prn   vbn  0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vprw   prw   0    0.3
xprw   prw   vbw  0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* --------------------------------------------------------------------- analyses
* Every operating point starts from zero after a reset. At 1.32 V and 0 C one
* mismatch sample at ss_1v08_0c needed more than the default 100 DC
* iterations, and ngspice then fell back to a transient operating point that
* left Iref near zero. With the higher limit the other samples gave the same
* figures to ten digits.
.option itl1=1000

.control
set num_threads=1

* codes at the corner
op
let tmp = i(vdrain)
set i16 = $&tmp
let tmp = v(vbp)
set vbp_v = $&tmp
let tmp = v(vcp)
set vcp_v = $&tmp
let tmp = v(vbn)
set vbn_v = $&tmp
let tmp = v(vbw)
set vbw_v = $&tmp
let tmp = v(vcg)
set vcg_v = $&tmp
let tmp = v(irefo)
set irefo_v = $&tmp
let tmp = i(vprn)/i(vprd)
set vbn_ratio = $&tmp
let tmp = i(vprw)/i(vprd)
set vbw_ratio = $&tmp
let tmp = (-i(vbias) - i(vpin))*1e9
set bias_branch_na = $&tmp
alterparam t4=0
reset
op
let tmp = i(vdrain)
set i0 = $&tmp
alterparam t4=1
alterparam t3=1
alterparam t2=1
alterparam t1=1
alterparam t0=1
reset
op
let tmp = i(vdrain)
set i31 = $&tmp

* drift at code 16
alterparam t3=0
alterparam t2=0
alterparam t1=0
alterparam t0=0
reset
set temp = 27
op
let tmp = i(vdrain)
set i27 = $&tmp
set temp = 0
op
let tmp = i(vdrain)
set icold = $&tmp
set temp = 70
op
let tmp = i(vdrain)
set ihot = $&tmp

* trim condition, 1.2 V and 27 C
alterparam vdd=1.2
reset
set temp = 27
op
let tmp = i(vdrain)
set itrim = $&tmp

let iref0_na = $i0*1e9
let iref16_na = $i16*1e9
let iref31_na = $i31*1e9
let step_pct = 100*($i31 - $i0)/31/$i16
let range_low_pct = 100*($i0/$i16 - 1)
let range_high_pct = 100*($i31/$i16 - 1)
let drift_0c_pct = 100*($icold/$i27 - 1)
let drift_70c_pct = 100*($ihot/$i27 - 1)
let drift_trim_pct = 100*($i16/$itrim - 1)
print iref0_na iref16_na iref31_na step_pct range_low_pct range_high_pct
print drift_0c_pct drift_70c_pct drift_trim_pct

* drift from the trim point to each end of supply and temperature, code 16
let tmp = v(iref)
set pin_trim_v = $&tmp
foreach supply 1.08 1.32
  alterparam vdd=$supply
  reset
  foreach degrees 0 70
    set temp = $degrees
    op
    let tmp = i(vdrain)
    set i_{$supply}_{$degrees} = $&tmp
  end
end
let tmp = v(iref)
set pin_high_v = $&tmp
let pin_move_mv = 1e3*($pin_high_v - $pin_trim_v)
let ends = vector(4)
let ends[0] = $i_1.08_0
let ends[1] = $i_1.08_70
let ends[2] = $i_1.32_0
let ends[3] = $i_1.32_70
let drift_pct = 100*vecmax(abs(ends/$itrim - 1))
let drift_low_cold_pct = 100*(ends[0]/$itrim - 1)
let drift_low_hot_pct = 100*(ends[1]/$itrim - 1)
let drift_high_cold_pct = 100*(ends[2]/$itrim - 1)
let drift_high_hot_pct = 100*(ends[3]/$itrim - 1)
print drift_pct drift_low_cold_pct drift_low_hot_pct drift_high_cold_pct drift_high_hot_pct pin_move_mv
echo "vbp_v = $vbp_v"
echo "vcp_v = $vcp_v"
echo "vbn_v = $vbn_v"
echo "vbw_v = $vbw_v"
echo "vcg_v = $vcg_v"
echo "irefo_v = $irefo_v"
echo "vbn_ratio = $vbn_ratio"
echo "vbw_ratio = $vbw_ratio"
echo "bias_branch_na = $bias_branch_na"
.endc

.end
