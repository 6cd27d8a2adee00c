* ------------------------------------------------------------------------------
* imtick_bias.spice  cascode bias generator fed by the reference pin
* ------------------------------------------------------------------------------
.subckt imtick_bias IREF VBP VCP VBN VCG VBW VDDA VSS

* -------------------------------------------------------------------- pin diode
* one finger is 0.15u x 40u at 0.69 nA, 180 fingers carry the pin current.
* The 40u length halves the mirror chain's threshold-induced error, whose
* change with gm/I from the 27 C trim point is the drift of the trimmed gain.
XMPIN  XPIN VBP VDDA VDDA sg13_lv_pmos w=27u   l=40u ng=180 as=5.175p ad=5.13p  ps=96.3u pd=95.4u
XMCPIN IREF VCP XPIN VDDA sg13_lv_pmos w=27u   l=20u ng=180 as=5.175p ad=5.13p  ps=96.3u pd=95.4u
* IREF and VBP are one net. The silicide link only joins the two port names,
* and it must stay a few ohms because the pin node closes the diode loop.
XRLINK IREF VBP VSS rsil w=2u l=0.5u

* ----------------------------------------------------------------- cascode gate
* two cascode fingers at about 20 times the unit density hold the mirror
* drains 0.12 to 0.15 V below VDDA
XMDCP  VCP  VCP VDDA VDDA sg13_lv_pmos w=0.3u  l=10u ng=2   as=0.102p ad=0.057p ps=1.96u pd=1.06u
XMNCPA VCP  VBN NCP1 VSS  sg13_lv_nmos w=1u    l=2u  ng=1   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMNCPB NCP1 VBN NCP2 VSS  sg13_lv_nmos w=1u    l=2u  ng=1   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMNCPC NCP2 VBN NCP3 VSS  sg13_lv_nmos w=1u    l=2u  ng=1   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMNCPD NCP3 VBN VSS  VSS  sg13_lv_nmos w=1u    l=2u  ng=1   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* --------------------------------------------------------------- nMOS sink bias
* 40 fingers (28 nA) into four stacked 1u x 2u devices, whose gate voltage
* is that of one 1u x 2u device at 125 nA. The branch is left without a
* cascode so that it conducts even while VCP is still at VDDA.
XMPBN  VBN  VBP VDDA VDDA sg13_lv_pmos w=6u    l=40u ng=40  as=1.185p ad=1.14p  ps=22.1u pd=21.2u
XMNBNA VBN  VBN NBN1 VSS  sg13_lv_nmos w=1u    l=2u  ng=1   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMNBNB NBN1 VBN NBN2 VSS  sg13_lv_nmos w=1u    l=2u  ng=1   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMNBNC NBN2 VBN NBN3 VSS  sg13_lv_nmos w=1u    l=2u  ng=1   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMNBND NBN3 VBN VSS  VSS  sg13_lv_nmos w=1u    l=2u  ng=1   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* ---------------------------------------------------------------- one-shot bias
XMPBW  XBW  VBP VDDA VDDA sg13_lv_pmos w=6u    l=40u ng=40  as=1.185p ad=1.14p  ps=22.1u pd=21.2u
XMCBW  VBW  VCP XBW  VDDA sg13_lv_pmos w=6u    l=20u ng=40  as=1.185p ad=1.14p  ps=22.1u pd=21.2u
XMNBWA VBW  VBW NBW1 VSS  sg13_lv_nmos w=1u    l=2u  ng=1   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMNBWB NBW1 VBW NBW2 VSS  sg13_lv_nmos w=1u    l=2u  ng=1   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMNBWC NBW2 VBW NBW3 VSS  sg13_lv_nmos w=1u    l=2u  ng=1   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMNBWD NBW3 VBW VSS  VSS  sg13_lv_nmos w=1u    l=2u  ng=1   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* ------------------------------------------------------------- Iin cascode gate
* the long diode at 30 nA sits 0.24 V above the cascode VSG at 500 nA at
* every corner, which keeps IIN that far below VDDA
XMNCGA VCG  VBN NCG1 VSS  sg13_lv_nmos w=1u    l=2u  ng=1   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMNCGB NCG1 VBN NCG2 VSS  sg13_lv_nmos w=1u    l=2u  ng=1   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMNCGC NCG2 VBN NCG3 VSS  sg13_lv_nmos w=1u    l=2u  ng=1   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMNCGD NCG3 VBN VSS  VSS  sg13_lv_nmos w=1u    l=2u  ng=1   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMPCG  VCG  VCG VDDA VDDA sg13_lv_pmos w=0.15u l=24u ng=1   as=0.051p ad=0.051p ps=0.98u pd=0.98u
* decoupled to VDDA, which the photodiode well and IIN follow. An inverted
* pMOS gives the 1.35 pF; a MIM here stalled the transient (its 55 mohm
* series resistor makes a very stiff node).
XCCG VDDA VCG VDDA VDDA sg13_lv_pmos w=10u l=9u ng=2 as=1.9p ad=3.4p ps=10.76u pd=21.36u

.ends imtick_bias
