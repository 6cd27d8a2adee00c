* ------------------------------------------------------------------------------
* imtick_reference.spice  five-bit trimmed cascode mirror for Iref
* ------------------------------------------------------------------------------
.subckt imtick_reference VBP VCP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREFO VDDA VSS

* ------------------------------------------------------------------ main mirror
* 164 fingers of the pin diode geometry (0.15u x 40u), so that code 16
* gives 180 fingers
XMPM  XM    VBP   VDDA VDDA sg13_lv_pmos w=24.6u l=40u   ng=164 as=4.719p ad=4.674p ps=87.82u pd=86.92u
XMCM  IREFO VCP   XM   VDDA sg13_lv_pmos w=24.6u l=20u   ng=164 as=4.719p ad=4.674p ps=87.82u pd=86.92u

* ------------------------------------------------------------------- trim units
* bit n has 2^n fingers and its own cascode. Its current is switched below
* the cascode to IREFO or to VSS, so the unit never changes its density.
XMPT4 XT4   VBP   VDDA VDDA sg13_lv_pmos w=2.4u  l=40u   ng=16  as=0.501p ad=0.456p ps=9.38u  pd=8.48u
XMCT4 YT4   VCP   XT4  VDDA sg13_lv_pmos w=2.4u  l=20u   ng=16  as=0.501p ad=0.456p ps=9.38u  pd=8.48u
XMSO4 IREFO TB4   YT4  VDDA sg13_lv_pmos w=0.3u  l=0.5u  ng=1   as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XMSD4 VSS   TRIM4 YT4  VDDA sg13_lv_pmos w=0.3u  l=0.5u  ng=1   as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XMPT3 XT3   VBP   VDDA VDDA sg13_lv_pmos w=1.2u  l=40u   ng=8   as=0.273p ad=0.228p ps=5.14u  pd=4.24u
XMCT3 YT3   VCP   XT3  VDDA sg13_lv_pmos w=1.2u  l=20u   ng=8   as=0.273p ad=0.228p ps=5.14u  pd=4.24u
XMSO3 IREFO TB3   YT3  VDDA sg13_lv_pmos w=0.3u  l=0.5u  ng=1   as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XMSD3 VSS   TRIM3 YT3  VDDA sg13_lv_pmos w=0.3u  l=0.5u  ng=1   as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XMPT2 XT2   VBP   VDDA VDDA sg13_lv_pmos w=0.6u  l=40u   ng=4   as=0.159p ad=0.114p ps=3.02u  pd=2.12u
XMCT2 YT2   VCP   XT2  VDDA sg13_lv_pmos w=0.6u  l=20u   ng=4   as=0.159p ad=0.114p ps=3.02u  pd=2.12u
XMSO2 IREFO TB2   YT2  VDDA sg13_lv_pmos w=0.3u  l=0.5u  ng=1   as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XMSD2 VSS   TRIM2 YT2  VDDA sg13_lv_pmos w=0.3u  l=0.5u  ng=1   as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XMPT1 XT1   VBP   VDDA VDDA sg13_lv_pmos w=0.3u  l=40u   ng=2   as=0.102p ad=0.057p ps=1.96u  pd=1.06u
XMCT1 YT1   VCP   XT1  VDDA sg13_lv_pmos w=0.3u  l=20u   ng=2   as=0.102p ad=0.057p ps=1.96u  pd=1.06u
XMSO1 IREFO TB1   YT1  VDDA sg13_lv_pmos w=0.3u  l=0.5u  ng=1   as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XMSD1 VSS   TRIM1 YT1  VDDA sg13_lv_pmos w=0.3u  l=0.5u  ng=1   as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XMPT0 XT0   VBP   VDDA VDDA sg13_lv_pmos w=0.15u l=40u   ng=1   as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XMCT0 YT0   VCP   XT0  VDDA sg13_lv_pmos w=0.15u l=20u   ng=1   as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XMSO0 IREFO TB0   YT0  VDDA sg13_lv_pmos w=0.3u  l=0.5u  ng=1   as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XMSD0 VSS   TRIM0 YT0  VDDA sg13_lv_pmos w=0.3u  l=0.5u  ng=1   as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* ---------------------------------------------------------------- bit inverters
XMIP4 TB4   TRIM4 VDDA VDDA sg13_lv_pmos w=0.3u  l=0.13u ng=1   as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XMIN4 TB4   TRIM4 VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1   as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XMIP3 TB3   TRIM3 VDDA VDDA sg13_lv_pmos w=0.3u  l=0.13u ng=1   as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XMIN3 TB3   TRIM3 VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1   as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XMIP2 TB2   TRIM2 VDDA VDDA sg13_lv_pmos w=0.3u  l=0.13u ng=1   as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XMIN2 TB2   TRIM2 VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1   as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XMIP1 TB1   TRIM1 VDDA VDDA sg13_lv_pmos w=0.3u  l=0.13u ng=1   as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XMIN1 TB1   TRIM1 VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1   as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XMIP0 TB0   TRIM0 VDDA VDDA sg13_lv_pmos w=0.3u  l=0.13u ng=1   as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XMIN0 TB0   TRIM0 VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1   as=0.051p ad=0.051p ps=0.98u  pd=0.98u

.ends imtick_reference
