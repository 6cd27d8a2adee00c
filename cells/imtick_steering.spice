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
* Each reset is a stack of two nMOS whose middle node follows the capacitor
* while it is off, through a source follower from VDDA. Near 0 V the middle
* node then sits within 10 mV of the capacitor, and at the held levels about
* 0.1 V below it, so the upper device never sees a large drain-source voltage
* and its VGS is minus the middle node's level. Minimum length on purpose: in
* this kit a longer nMOS has a lower threshold and leaks more when off.
* The 0.25u upper device has less channel charge than 0.3u, and with the
* 2.5u lower one the stack empties the capacitor as fast as 0.3u over 1u did.
* The lower device is wide so that it, not the capacitor, takes most of the
* follower's current near 0 V.
XMRT1 C1   RST1 MID1 VSS  sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.108p ad=0.108p ps=1.34u  pd=1.34u
XMRB1 MID1 RST1 VSS  VSS  sg13_lv_nmos w=2.5u  l=0.13u ng=1 as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u
XMRT2 C2   RST2 MID2 VSS  sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.108p ad=0.108p ps=1.34u  pd=1.34u
XMRB2 MID2 RST2 VSS  VSS  sg13_lv_nmos w=2.5u  l=0.13u ng=1 as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u
* 0.2u is the narrow width with the least off current in this kit, so the
* follower feeds the stack least when the capacitor sits near 0 V.
XMRL1 VDDA C1  MID1 VSS  sg13_lv_nmos w=0.2u  l=0.13u ng=1 as=0.104p ad=0.104p ps=1.34u  pd=1.34u
XMRL2 VDDA C2  MID2 VSS  sg13_lv_nmos w=0.2u  l=0.13u ng=1 as=0.104p ad=0.104p ps=1.34u  pd=1.34u

.ends imtick_steering
