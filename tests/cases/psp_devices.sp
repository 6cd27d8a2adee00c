* PSP 103 device currents over terminal voltages
* ------------------------------------------------------------------------------
* psp_devices.sp  drain currents of sg13_lv devices on ideal sources
* ------------------------------------------------------------------------------
* Included after the corner's models. Every terminal sits on a source, so the
* currents are the model's own at the given voltages.
VD   d  0 0.6
VG   g  0 0
VB   b  0 0
XN1  d g 0 b sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XN2  d g 0 b sg13_lv_nmos w=0.3u l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
VPD  pd 0 0.6
VPG  pg 0 1.2
VPS  ps 0 1.2
XP1  pd pg ps ps sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XP2  pd pg ps ps sg13_lv_pmos w=0.3u l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.control
dc VG 0 1.32 0.02 VD 0 1.32 0.33
wrdata nmos.txt i(VD)
alter VB dc=-0.3
dc VG 0 1.32 0.02 VD 0 1.32 0.33
wrdata nmos_body.txt i(VD)
dc VPG 0 1.2 0.02 VPD 0 1.2 0.3
wrdata pmos.txt i(VPD)
.endc
.end
