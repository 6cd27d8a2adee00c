* PSP 103 small-signal admittances over gate voltage
* ------------------------------------------------------------------------------
* psp_charges.sp  terminal admittances of sg13_lv devices on ideal sources
* ------------------------------------------------------------------------------
* Included after the corner's models. The gate of each device carries a 1 V
* signal at 1 MHz, so the imaginary part of each terminal current is its
* capacitance to the gate times 2 pi 1e6 and the real part its conductance.
VD   d  0 0.6
VG   g  0 0 ac 1
VB   b  0 0
XN1  d g 0 b sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XN2  d2 g 0 b sg13_lv_nmos w=0.3u l=2u   ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
VD2  d2 0 0.05
VPD  pd 0 0.6
VPG  pg 0 1.2 ac 1
VPS  ps 0 1.2
XP1  pd pg ps ps sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XP2  pd2 pg ps ps sg13_lv_pmos w=0.3u l=2u   ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
VPD2 pd2 0 1.15

.control
set appendwrite
foreach gate 0 0.3 0.5 0.7 0.9 1.2
  alter VG dc=$gate
  alter VPG dc=$gate
  ac lin 1 1meg 1meg
  wrdata charges.txt i(VG) i(VD) i(VD2) i(VB) i(VPG) i(VPD) i(VPD2)
end
.endc
.end
