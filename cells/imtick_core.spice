* ------------------------------------------------------------------------------
* imtick_core.spice  drawn core: steering, capacitor pair and comparator
* ------------------------------------------------------------------------------
.include imtick_steering.spice
.include imtick_capacitors.spice
.include imtick_comparator.spice

.subckt imtick_core IIN IREFO C1 C2 GIN1 GIN2 GING GRF1 GRF2 GRFG RST1 RST2 VCG DIR EN ARM OUT VBN VDDA VSS
xsteer IIN IREFO C1 C2 GIN1 GIN2 GING GRF1 GRF2 GRFG RST1 RST2 VCG VDDA VSS imtick_steering
xcap   C1 C2 VSS imtick_capacitors
xcomp  C2 C1 DIR EN ARM OUT VBN VDDA VSS imtick_comparator
.ends imtick_core
