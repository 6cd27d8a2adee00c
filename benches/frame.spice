* ------------------------------------------------------------------------------
* frame.spice  testbench around the whole converter
* ------------------------------------------------------------------------------
* Included after the corner's models, which set vdd and iref, and after the cells.
.param iin=250n trim=16

* supplies, each behind 1 ohm
VDDA  vdda_source 0 {vdd}
RDDA  vdda_source vdda 1
VDDD  vddd_source 0 {vdd}
RDDD  vddd_source vddd 1

* photodiode, p+ in an n-well on VDDA
IPD   vdda iin {iin}
CPD   iin vdda 4p

* bench reference drawn out of IREF, a cascoded sink of 10 Gohm
IREF  iref 0 {iref}
RREF  iref 0 10g

* clock and reset through 1 kohm, 1 ns edges; the CLEAR edge is at 0.5 us
* The reset pin starts high and falls at 20 ns, because the logic's
* asynchronous reset acts on a falling edge of RST_N.
VCLK  clk_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
RCLK  clk_source clk 1k
VRST  rst_source 0 pwl(0 {vdd} 20n {vdd} 21n 0 0.2u 0 0.201u {vdd})
RRST  rst_source rst_n 1k

* trim pins through 10 kohm, TRIM4 the most significant
VTRIM4 trim4_source 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
RTRIM4 trim4_source trim4 10k
VTRIM3 trim3_source 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
RTRIM3 trim3_source trim3 10k
VTRIM2 trim2_source 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
RTRIM2 trim2_source trim2 10k
VTRIM1 trim1_source 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
RTRIM1 trim1_source trim1 10k
VTRIM0 trim0_source 0 {vdd*(trim-2*floor(trim/2))}
RTRIM0 trim0_source trim0 10k

* converter
XDUT vdda vddd 0 iin iref clk rst_n trim4 trim3 trim2 trim1 trim0
+    dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid imtick

* operating point in reset
* d_cosim holds every output at 0 until its first step, about 1 ns into the
* run, and on the complement ports that sets every gate high: both currents
* cut off and the comparator awake, after which the bias took tens of
* microseconds to recover. The gates that the logic's reset holds low are
* therefore held there for the operating point alone.
.ic v(xdut.ging)=0 v(xdut.grfg)=0 v(xdut.dir)=0 v(xdut.en)=0 v(xdut.arm)=0 v(xdut.fire)=0

* output loads, 5 fF of pin wiring each
CDOUT9 dout9 0 5f
CDOUT8 dout8 0 5f
CDOUT7 dout7 0 5f
CDOUT6 dout6 0 5f
CDOUT5 dout5 0 5f
CDOUT4 dout4 0 5f
CDOUT3 dout3 0 5f
CDOUT2 dout2 0 5f
CDOUT1 dout1 0 5f
CDOUT0 dout0 0 5f
CVALID valid 0 5f
