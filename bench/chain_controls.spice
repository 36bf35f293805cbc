* PHASE STATE, TRIMS AND GAIN
* Each setting is the DC value of a select source, so a sweep moves it with alter and no reset,
* which in ngspice costs about 50 MB a time.
.param state=0 skew=3 trim=16 gain_control=1
.func bit(value, index) {floor(value/2**index) - 2*floor(value/2**(index+1))}

vdd vdd 0 {vdd}
vstate_select state_select 0 {state}
vtrim_select trim_select 0 {trim}
vskew_select skew_select 0 {skew}
vgain_select gain_select 0 {gain_control}
bvga_ctrl vga_ctrl 0 v = {vdd}*v(gain_select)
vcal_busy cal_busy 0 0

* Newton's first iteration reads the trim and skew selects before their sources set them, and a trim
* bit that then turned on trapped the modulator's op, so both selects start at their defaults.
.nodeset v(trim_select)={trim} v(skew_select)={skew}

* START OF THE DETECTOR, PREAMPLIFIER AND DAC FEEDS
* Newton lets go of every nodeset in the same iteration, once no device in the chain is limiting, so the
* modulator's codes decide when the detector and the preamplifier are released. Started cold, these
* blocks and the DAC feeds then oscillated at ss_hot, at ss_cold and at every trim code but 16. None of
* these nodes moves with the codes. The detector and preamplifier nodes start at their tt levels scaled
* with vdd, and the feeds at their tt levels, which every corner holds within 0.11 V.
.nodeset v(xdut.xdet.sq)={0.733*vdd} v(xdut.xdet.sqr)={0.733*vdd}
.nodeset v(xdut.xdet.fs)={0.342*vdd} v(xdut.xdet.fsr)={0.342*vdd}
.nodeset v(xdut.xpre.ap)={0.794*vdd} v(xdut.xpre.an)={0.794*vdd}
.nodeset v(xdut.xvm.i_feed0)=0.967 v(xdut.xvm.i_feed1)=0.967 v(xdut.xvm.i_feed2)=0.967
.nodeset v(xdut.xvm.i_feed3)=0.968 v(xdut.xvm.i_feed4)=0.970
.nodeset v(xdut.xvm.q_feed0)=0.965 v(xdut.xvm.q_feed1)=0.965 v(xdut.xvm.q_feed2)=0.965
.nodeset v(xdut.xvm.q_feed3)=0.967 v(xdut.xvm.q_feed4)=0.968

* TRIMS
bgain_trim0 gain_trim0 0 v = {vdd}*bit(v(trim_select), 0)
bgain_trim1 gain_trim1 0 v = {vdd}*bit(v(trim_select), 1)
bgain_trim2 gain_trim2 0 v = {vdd}*bit(v(trim_select), 2)
bgain_trim3 gain_trim3 0 v = {vdd}*bit(v(trim_select), 3)
bgain_trim4 gain_trim4 0 v = {vdd}*bit(v(trim_select), 4)
bskew0 skew0 0 v = {vdd}*bit(v(skew_select), 0)
bskew1 skew1 0 v = {vdd}*bit(v(skew_select), 1)
bskew2 skew2 0 v = {vdd}*bit(v(skew_select), 2)

* CALIBRATION STROBES IDLE
vhold_a hold_a 0 0
vhold_b hold_b 0 0
vcmp_swap cmp_swap 0 0
vcmp_clk cmp_clk 0 0
