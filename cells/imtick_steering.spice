* ------------------------------------------------------------------------------
* imtick_steering.spice  Iin cascode, steering pairs and capacitor resets
* ------------------------------------------------------------------------------
.subckt imtick_steering IIN IREFO C1 C2 GIN1 GIN2 GING GRF1 GRF2 GRFG RST1 RST2 VCG VDDA VSS

* ------------------------------------------------------------------ Iin cascode
* wide enough to stay in weak inversion at 500 nA
XMCAS SIN VCG  IIN   VDDA sg13_lv_pmos w=8u    l=2u    ng=8 as=1.82p  ad=1.52p  ps=13.64u pd=11.04u

* ----------------------------------------------------------------- Iin steering
* smallest channel that stays saturated at 500 nA with the drain at 0.40 V
XMIN1 C1  GIN1 SIN   VDDA sg13_lv_pmos w=0.5u  l=1u    ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMIN2 C2  GIN2 SIN   VDDA sg13_lv_pmos w=0.5u  l=1u    ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMING VSS GING SIN   VDDA sg13_lv_pmos w=0.5u  l=1u    ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* ---------------------------------------------------------------- Iref steering
* the same density as 0.3u x 4u, which holds IREFO above 0.5 V, at a quarter
* of the channel charge
XMRF1 C1  GRF1 IREFO VDDA sg13_lv_pmos w=0.15u l=2u    ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XMRF2 C2  GRF2 IREFO VDDA sg13_lv_pmos w=0.15u l=2u    ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XMRFG VSS GRFG IREFO VDDA sg13_lv_pmos w=0.15u l=2u    ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u

* ----------------------------------------------------------------------- resets
* Each reset is a stack whose middle node is lifted to VDDA while it is off,
* so the device on the capacitor sees a negative VGS at every held level
* above about 0.15 V. Minimum length on purpose: in this kit a longer nMOS
* has a lower threshold and leaks more when off. The wide lower device keeps
* the on-resistance of the first cut's single 0.15u reset.
XMRT1 C1   RST1 MID1 VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XMRB1 MID1 RST1 VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMRT2 C2   RST2 MID2 VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XMRB2 MID2 RST2 VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* The lift is long and weak, so the little it conducts while RST falls
* through the overlap of the two thresholds puts under 0.1 fC on the capacitor.
XMRL1 MID1 RST1 VDDA VDDA sg13_lv_pmos w=0.15u l=2u    ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XMRL2 MID2 RST2 VDDA VDDA sg13_lv_pmos w=0.15u l=2u    ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u

.ends imtick_steering
