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
* minimum length on purpose. In this kit a longer nMOS has a lower threshold
* and leaks more when off.
XMRS1 C1  RST1 VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XMRS2 C2  RST2 VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u

.ends imtick_steering
