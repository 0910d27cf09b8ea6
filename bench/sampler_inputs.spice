* Sampler bench inputs, included by the sampler and pump benches
* Needs the parameters vdd, fin and shift and the supply net aux. Gives the tap buffer outputs ref_p/ref_n
* (tap 0) and tap_p/tap_n (tap 4, late by half a period plus shift), the reference clock clk with the
* divider, the tap flops on converters of their own, and the bias vbn.

* bias from a 50 uA reference
ibias aux vbn 50u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tap 0 and tap 4 stand-ins through real tap buffers
xref ref_src_p ref_src_n aux ref_source fin={fin} swing=0.4 edge=60p duty=0.5 delay=0
xtap tap_src_p tap_src_n aux ref_source fin={fin} swing=0.4 edge=60p duty=0.5 delay={0.5/fin+shift}
xbuf0 ref_src_p ref_src_n ref_p ref_n vbn aux 0 tap_buf
xbuf4 tap_src_p tap_src_n tap_p tap_n vbn aux 0 tap_buf

* reference clock converter with the divider
xclock ref_p ref_n clk vbn aux 0 c2c
* The divider starts in reset, so its dynamic nodes have a defined operating point.
vdivreset divider_reset 0 pwl(0 0 0.5n 0 0.6n {vdd})
xdivider clk divider_reset clk_logic aux 0 tspc_div8
cw_clk clk 0 7f

* tap flops on converters of taps 0 and 4, with the second converter input on tap 4
xconv0 ref_p ref_n conv0 vbn aux 0 c2c
xconv4 tap_p tap_n conv4 vbn aux 0 c2c
xdummy4 tap_p tap_n 0 c2c_dummy
xflops 0 0 0 conv4 conv0 harm0 harm1 harm2 short aux 0 tap_flops
cw_conv0 conv0 0 5f
cw_conv4 conv4 0 5f
