* ------------------------------------------------------------------------------
* imtick_capacitors.spice  common-centroid C1/C2 MIM pair
* ------------------------------------------------------------------------------
.subckt imtick_capacitors C1 C2 VSS
* units of 15.75 um square, 374.6 fF each with edge; four make 1.498 pF
* array order A B B A / B A A B, so both plates share one centroid
XC1A C1 VSS cap_cmim w=15.75u l=15.75u
XC2A C2 VSS cap_cmim w=15.75u l=15.75u
XC2B C2 VSS cap_cmim w=15.75u l=15.75u
XC1B C1 VSS cap_cmim w=15.75u l=15.75u
XC2C C2 VSS cap_cmim w=15.75u l=15.75u
XC1C C1 VSS cap_cmim w=15.75u l=15.75u
XC1D C1 VSS cap_cmim w=15.75u l=15.75u
XC2D C2 VSS cap_cmim w=15.75u l=15.75u
.ends imtick_capacitors
