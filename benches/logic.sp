SAR logic at transistor level: the sequencer from set states to idle, PD with CLK stopped, and START through the release of PD
* Six copies of the routed block share one clock of 50 ns, 20 times faster than the converter's 1 us. The figures
* are logical, so only the cells' own delays must fit the period. Five rising edges are simulated, because every
* edge of the six copies costs about 10 s on one core.
* Each copy starts from a state set on the slave node (net5) of all 36 flip-flops:
*   xzeros, xones   every flip-flop low or high, PD and START low
*   xillegal        the unused code 0_1010 (active bit clear, count of the bit 5 trial) with eoc, lsb_free,
*                   msb_free, az, track and raised[5] set, PD and START low
*   xstop           the bit 4 trial; after one edge CLK stops low and PD rises at once
*   xrelease        every flip-flop low with PD and START high; PD falls after two edges, START stays high
*   xheld           the bit 0 trial with START high since the conversion started, which it stays
* xrelease must start its conversion, and xheld must end its own and start no other, so conversions_started counts
* the rising edges of comp_en of both and must be exactly one. The middle of the held conversion is not simulated
* here; xheld starts from the state that it leaves.
* The state is sampled a quarter period after every rising edge of CLK, and before the first one.

.param period=50n edge=1n edges=5
.param t_first={period/2} t_halt={1.25*period} t_free={1.75*period}
.csparam sample={period/4} t_end={(edges+0.25)*period} edges={edges} half={vddd/2}
.csparam j_before_pd=1 j_after_pd=2
* A step tolerance of 40 halved the iterations of a single copy against the default of 7, while 100 raised them
.options trtol=40

vdd vdd 0 {vddd}
vss vss 0 0
vlow low 0 0
vhigh high 0 {vddd}
vclk clk 0 pulse(0 {vddd} {t_first-edge/2} {edge} {edge} {period/2-edge} {period})
* the clock of xstop stays low from t_halt, which falls in a low phase
bclk_stop clk_stop 0 v = time < {t_halt} ? v(clk) : 0
vpd_stop pd_stop 0 pwl(0 0 {t_halt} 0 {t_halt+edge} {vddd})
vpd_release pd_release 0 pwl(0 {vddd} {t_free} {vddd} {t_free+edge} 0)

xzeros clk low low low zeros_d9 zeros_d8 zeros_d7 zeros_d6 zeros_d5 zeros_d4 zeros_d3 zeros_d2 zeros_d1 zeros_d0
+ zeros_eoc zeros_comp_en zeros_az zeros_msb_hold zeros_lsb_reset zeros_track zeros_p9 zeros_p8 zeros_p7 zeros_p6
+ zeros_p5 zeros_p4 zeros_p3 zeros_p2 zeros_p1 zeros_p0 vdd vss sarlogic
xones clk low low low ones_d9 ones_d8 ones_d7 ones_d6 ones_d5 ones_d4 ones_d3 ones_d2 ones_d1 ones_d0
+ ones_eoc ones_comp_en ones_az ones_msb_hold ones_lsb_reset ones_track ones_p9 ones_p8 ones_p7 ones_p6
+ ones_p5 ones_p4 ones_p3 ones_p2 ones_p1 ones_p0 vdd vss sarlogic
xillegal clk low low low illegal_d9 illegal_d8 illegal_d7 illegal_d6 illegal_d5 illegal_d4 illegal_d3 illegal_d2
+ illegal_d1 illegal_d0 illegal_eoc illegal_comp_en illegal_az illegal_msb_hold illegal_lsb_reset illegal_track
+ illegal_p9 illegal_p8 illegal_p7 illegal_p6 illegal_p5 illegal_p4 illegal_p3 illegal_p2 illegal_p1 illegal_p0
+ vdd vss sarlogic
xstop clk_stop low pd_stop low stop_d9 stop_d8 stop_d7 stop_d6 stop_d5 stop_d4 stop_d3 stop_d2 stop_d1
+ stop_d0 stop_eoc stop_comp_en stop_az stop_msb_hold stop_lsb_reset stop_track stop_p9 stop_p8 stop_p7 stop_p6
+ stop_p5 stop_p4 stop_p3 stop_p2 stop_p1 stop_p0 vdd vss sarlogic
xrelease clk high pd_release low release_d9 release_d8 release_d7 release_d6 release_d5 release_d4 release_d3
+ release_d2 release_d1 release_d0 release_eoc release_comp_en release_az release_msb_hold release_lsb_reset
+ release_track release_p9 release_p8 release_p7 release_p6 release_p5 release_p4 release_p3 release_p2 release_p1
+ release_p0 vdd vss sarlogic
xheld clk high low low held_d9 held_d8 held_d7 held_d6 held_d5 held_d4 held_d3 held_d2 held_d1 held_d0
+ held_eoc held_comp_en held_az held_msb_hold held_lsb_reset held_track held_p9 held_p8 held_p7 held_p6
+ held_p5 held_p4 held_p3 held_p2 held_p1 held_p0 vdd vss sarlogic

* every flip-flop low
.ic v(xzeros.xarmed_SDFFE_PP0P.net5)=0 v(xzeros.xaz_DFF_NN0.net5)=0 v(xzeros.xd0_DFFE_PP.net5)=0
+ v(xzeros.xeoc_DFF_PN0.net5)=0 v(xzeros.xkeep_1_SDFFE_PP0P.net5)=0 v(xzeros.xkeep_2_SDFFE_PP0P.net5)=0
+ v(xzeros.xkeep_3_SDFFE_PP0P.net5)=0 v(xzeros.xkeep_4_SDFFE_PP0P.net5)=0 v(xzeros.xkeep_5_SDFFE_PP0P.net5)=0
+ v(xzeros.xkeep_6_SDFFE_PP0P.net5)=0 v(xzeros.xkeep_7_SDFFE_PP0P.net5)=0 v(xzeros.xkeep_8_SDFFE_PP0P.net5)=0
+ v(xzeros.xkeep_9_SDFFE_PP0P.net5)=0 v(xzeros.xlsb_free_DFF_NN0.net5)=0 v(xzeros.xmsb_free_DFF_NN0.net5)=0
+ v(xzeros.xpd_release_0_DFF_PP0.net5)=0 v(xzeros.xpd_release_1_DFF_PP0.net5)=0 v(xzeros.xraised_0_SDFFE_NP0P.net5)=0
+ v(xzeros.xraised_1_SDFFE_NP0P.net5)=0 v(xzeros.xraised_2_SDFFE_NP0P.net5)=0 v(xzeros.xraised_3_SDFFE_NP0P.net5)=0
+ v(xzeros.xraised_4_SDFFE_NP0P.net5)=0 v(xzeros.xraised_5_SDFFE_NP0P.net5)=0 v(xzeros.xraised_6_SDFFE_NP0P.net5)=0
+ v(xzeros.xraised_7_SDFFE_NP0P.net5)=0 v(xzeros.xraised_8_SDFFE_NP0P.net5)=0 v(xzeros.xraised_9_SDFFE_NP0P.net5)=0
+ v(xzeros.xstart_seen_DFF_PN0.net5)=0 v(xzeros.xstart_sync_0_DFF_P.net5)=0 v(xzeros.xstart_sync_1_DFF_P.net5)=0
+ v(xzeros.xstate_0_DFF_PN0.net5)=0 v(xzeros.xstate_1_DFF_PN0.net5)=0 v(xzeros.xstate_2_DFF_PN0.net5)=0
+ v(xzeros.xstate_3_DFF_PN0.net5)=0 v(xzeros.xstate_4_DFF_PN0.net5)=0 v(xzeros.xtrack_SDFFE_PP0P.net5)=0
* every flip-flop high
.ic v(xones.xarmed_SDFFE_PP0P.net5)={vddd} v(xones.xaz_DFF_NN0.net5)={vddd} v(xones.xd0_DFFE_PP.net5)={vddd}
+ v(xones.xeoc_DFF_PN0.net5)={vddd} v(xones.xkeep_1_SDFFE_PP0P.net5)={vddd} v(xones.xkeep_2_SDFFE_PP0P.net5)={vddd}
+ v(xones.xkeep_3_SDFFE_PP0P.net5)={vddd} v(xones.xkeep_4_SDFFE_PP0P.net5)={vddd}
+ v(xones.xkeep_5_SDFFE_PP0P.net5)={vddd} v(xones.xkeep_6_SDFFE_PP0P.net5)={vddd}
+ v(xones.xkeep_7_SDFFE_PP0P.net5)={vddd} v(xones.xkeep_8_SDFFE_PP0P.net5)={vddd}
+ v(xones.xkeep_9_SDFFE_PP0P.net5)={vddd} v(xones.xlsb_free_DFF_NN0.net5)={vddd}
+ v(xones.xmsb_free_DFF_NN0.net5)={vddd} v(xones.xpd_release_0_DFF_PP0.net5)={vddd}
+ v(xones.xpd_release_1_DFF_PP0.net5)={vddd} v(xones.xraised_0_SDFFE_NP0P.net5)={vddd}
+ v(xones.xraised_1_SDFFE_NP0P.net5)={vddd} v(xones.xraised_2_SDFFE_NP0P.net5)={vddd}
+ v(xones.xraised_3_SDFFE_NP0P.net5)={vddd} v(xones.xraised_4_SDFFE_NP0P.net5)={vddd}
+ v(xones.xraised_5_SDFFE_NP0P.net5)={vddd} v(xones.xraised_6_SDFFE_NP0P.net5)={vddd}
+ v(xones.xraised_7_SDFFE_NP0P.net5)={vddd} v(xones.xraised_8_SDFFE_NP0P.net5)={vddd}
+ v(xones.xraised_9_SDFFE_NP0P.net5)={vddd} v(xones.xstart_seen_DFF_PN0.net5)={vddd}
+ v(xones.xstart_sync_0_DFF_P.net5)={vddd} v(xones.xstart_sync_1_DFF_P.net5)={vddd}
+ v(xones.xstate_0_DFF_PN0.net5)={vddd} v(xones.xstate_1_DFF_PN0.net5)={vddd} v(xones.xstate_2_DFF_PN0.net5)={vddd}
+ v(xones.xstate_3_DFF_PN0.net5)={vddd} v(xones.xstate_4_DFF_PN0.net5)={vddd} v(xones.xtrack_SDFFE_PP0P.net5)={vddd}
* unused code 0_1010 with eoc, both node switches free, az, track and raised[5] set
.ic v(xillegal.xarmed_SDFFE_PP0P.net5)=0 v(xillegal.xaz_DFF_NN0.net5)={vddd} v(xillegal.xd0_DFFE_PP.net5)=0
+ v(xillegal.xeoc_DFF_PN0.net5)={vddd} v(xillegal.xkeep_1_SDFFE_PP0P.net5)=0 v(xillegal.xkeep_2_SDFFE_PP0P.net5)=0
+ v(xillegal.xkeep_3_SDFFE_PP0P.net5)=0 v(xillegal.xkeep_4_SDFFE_PP0P.net5)=0 v(xillegal.xkeep_5_SDFFE_PP0P.net5)=0
+ v(xillegal.xkeep_6_SDFFE_PP0P.net5)=0 v(xillegal.xkeep_7_SDFFE_PP0P.net5)=0 v(xillegal.xkeep_8_SDFFE_PP0P.net5)=0
+ v(xillegal.xkeep_9_SDFFE_PP0P.net5)=0 v(xillegal.xlsb_free_DFF_NN0.net5)={vddd}
+ v(xillegal.xmsb_free_DFF_NN0.net5)={vddd} v(xillegal.xpd_release_0_DFF_PP0.net5)={vddd}
+ v(xillegal.xpd_release_1_DFF_PP0.net5)={vddd} v(xillegal.xraised_0_SDFFE_NP0P.net5)=0
+ v(xillegal.xraised_1_SDFFE_NP0P.net5)=0 v(xillegal.xraised_2_SDFFE_NP0P.net5)=0
+ v(xillegal.xraised_3_SDFFE_NP0P.net5)=0 v(xillegal.xraised_4_SDFFE_NP0P.net5)=0
+ v(xillegal.xraised_5_SDFFE_NP0P.net5)={vddd} v(xillegal.xraised_6_SDFFE_NP0P.net5)=0
+ v(xillegal.xraised_7_SDFFE_NP0P.net5)=0 v(xillegal.xraised_8_SDFFE_NP0P.net5)=0
+ v(xillegal.xraised_9_SDFFE_NP0P.net5)=0 v(xillegal.xstart_seen_DFF_PN0.net5)=0
+ v(xillegal.xstart_sync_0_DFF_P.net5)=0 v(xillegal.xstart_sync_1_DFF_P.net5)=0 v(xillegal.xstate_0_DFF_PN0.net5)=0
+ v(xillegal.xstate_1_DFF_PN0.net5)={vddd} v(xillegal.xstate_2_DFF_PN0.net5)=0
+ v(xillegal.xstate_3_DFF_PN0.net5)={vddd} v(xillegal.xstate_4_DFF_PN0.net5)=0
+ v(xillegal.xtrack_SDFFE_PP0P.net5)={vddd}
* bit 4 trial, state 1_1011, decisions 10101 for bits 9 to 5
.ic v(xstop.xarmed_SDFFE_PP0P.net5)={vddd} v(xstop.xaz_DFF_NN0.net5)=0 v(xstop.xd0_DFFE_PP.net5)=0
+ v(xstop.xeoc_DFF_PN0.net5)=0 v(xstop.xkeep_1_SDFFE_PP0P.net5)={vddd} v(xstop.xkeep_2_SDFFE_PP0P.net5)={vddd}
+ v(xstop.xkeep_3_SDFFE_PP0P.net5)={vddd} v(xstop.xkeep_4_SDFFE_PP0P.net5)={vddd}
+ v(xstop.xkeep_5_SDFFE_PP0P.net5)={vddd} v(xstop.xkeep_6_SDFFE_PP0P.net5)=0 v(xstop.xkeep_7_SDFFE_PP0P.net5)={vddd}
+ v(xstop.xkeep_8_SDFFE_PP0P.net5)=0 v(xstop.xkeep_9_SDFFE_PP0P.net5)={vddd} v(xstop.xlsb_free_DFF_NN0.net5)={vddd}
+ v(xstop.xmsb_free_DFF_NN0.net5)={vddd} v(xstop.xpd_release_0_DFF_PP0.net5)={vddd}
+ v(xstop.xpd_release_1_DFF_PP0.net5)={vddd} v(xstop.xraised_0_SDFFE_NP0P.net5)=0 v(xstop.xraised_1_SDFFE_NP0P.net5)=0
+ v(xstop.xraised_2_SDFFE_NP0P.net5)=0 v(xstop.xraised_3_SDFFE_NP0P.net5)=0 v(xstop.xraised_4_SDFFE_NP0P.net5)={vddd}
+ v(xstop.xraised_5_SDFFE_NP0P.net5)={vddd} v(xstop.xraised_6_SDFFE_NP0P.net5)={vddd}
+ v(xstop.xraised_7_SDFFE_NP0P.net5)={vddd} v(xstop.xraised_8_SDFFE_NP0P.net5)={vddd}
+ v(xstop.xraised_9_SDFFE_NP0P.net5)={vddd} v(xstop.xstart_seen_DFF_PN0.net5)=0 v(xstop.xstart_sync_0_DFF_P.net5)=0
+ v(xstop.xstart_sync_1_DFF_P.net5)=0 v(xstop.xstate_0_DFF_PN0.net5)={vddd} v(xstop.xstate_1_DFF_PN0.net5)={vddd}
+ v(xstop.xstate_2_DFF_PN0.net5)=0 v(xstop.xstate_3_DFF_PN0.net5)={vddd} v(xstop.xstate_4_DFF_PN0.net5)={vddd}
+ v(xstop.xtrack_SDFFE_PP0P.net5)=0
* every flip-flop low, PD high
.ic v(xrelease.xarmed_SDFFE_PP0P.net5)=0 v(xrelease.xaz_DFF_NN0.net5)=0 v(xrelease.xd0_DFFE_PP.net5)=0
+ v(xrelease.xeoc_DFF_PN0.net5)=0 v(xrelease.xkeep_1_SDFFE_PP0P.net5)=0 v(xrelease.xkeep_2_SDFFE_PP0P.net5)=0
+ v(xrelease.xkeep_3_SDFFE_PP0P.net5)=0 v(xrelease.xkeep_4_SDFFE_PP0P.net5)=0 v(xrelease.xkeep_5_SDFFE_PP0P.net5)=0
+ v(xrelease.xkeep_6_SDFFE_PP0P.net5)=0 v(xrelease.xkeep_7_SDFFE_PP0P.net5)=0 v(xrelease.xkeep_8_SDFFE_PP0P.net5)=0
+ v(xrelease.xkeep_9_SDFFE_PP0P.net5)=0 v(xrelease.xlsb_free_DFF_NN0.net5)=0 v(xrelease.xmsb_free_DFF_NN0.net5)=0
+ v(xrelease.xpd_release_0_DFF_PP0.net5)=0 v(xrelease.xpd_release_1_DFF_PP0.net5)=0
+ v(xrelease.xraised_0_SDFFE_NP0P.net5)=0 v(xrelease.xraised_1_SDFFE_NP0P.net5)=0
+ v(xrelease.xraised_2_SDFFE_NP0P.net5)=0 v(xrelease.xraised_3_SDFFE_NP0P.net5)=0
+ v(xrelease.xraised_4_SDFFE_NP0P.net5)=0 v(xrelease.xraised_5_SDFFE_NP0P.net5)=0
+ v(xrelease.xraised_6_SDFFE_NP0P.net5)=0 v(xrelease.xraised_7_SDFFE_NP0P.net5)=0
+ v(xrelease.xraised_8_SDFFE_NP0P.net5)=0 v(xrelease.xraised_9_SDFFE_NP0P.net5)=0
+ v(xrelease.xstart_seen_DFF_PN0.net5)=0 v(xrelease.xstart_sync_0_DFF_P.net5)=0 v(xrelease.xstart_sync_1_DFF_P.net5)=0
+ v(xrelease.xstate_0_DFF_PN0.net5)=0 v(xrelease.xstate_1_DFF_PN0.net5)=0 v(xrelease.xstate_2_DFF_PN0.net5)=0
+ v(xrelease.xstate_3_DFF_PN0.net5)=0 v(xrelease.xstate_4_DFF_PN0.net5)=0 v(xrelease.xtrack_SDFFE_PP0P.net5)=0
* bit 0 trial, state 1_1111, with START high since the conversion started
.ic v(xheld.xarmed_SDFFE_PP0P.net5)={vddd} v(xheld.xaz_DFF_NN0.net5)=0 v(xheld.xd0_DFFE_PP.net5)=0
+ v(xheld.xeoc_DFF_PN0.net5)=0 v(xheld.xkeep_1_SDFFE_PP0P.net5)={vddd} v(xheld.xkeep_2_SDFFE_PP0P.net5)=0
+ v(xheld.xkeep_3_SDFFE_PP0P.net5)={vddd} v(xheld.xkeep_4_SDFFE_PP0P.net5)=0 v(xheld.xkeep_5_SDFFE_PP0P.net5)={vddd}
+ v(xheld.xkeep_6_SDFFE_PP0P.net5)=0 v(xheld.xkeep_7_SDFFE_PP0P.net5)={vddd} v(xheld.xkeep_8_SDFFE_PP0P.net5)=0
+ v(xheld.xkeep_9_SDFFE_PP0P.net5)={vddd} v(xheld.xlsb_free_DFF_NN0.net5)={vddd}
+ v(xheld.xmsb_free_DFF_NN0.net5)={vddd} v(xheld.xpd_release_0_DFF_PP0.net5)={vddd}
+ v(xheld.xpd_release_1_DFF_PP0.net5)={vddd} v(xheld.xraised_0_SDFFE_NP0P.net5)={vddd}
+ v(xheld.xraised_1_SDFFE_NP0P.net5)={vddd} v(xheld.xraised_2_SDFFE_NP0P.net5)={vddd}
+ v(xheld.xraised_3_SDFFE_NP0P.net5)={vddd} v(xheld.xraised_4_SDFFE_NP0P.net5)={vddd}
+ v(xheld.xraised_5_SDFFE_NP0P.net5)={vddd} v(xheld.xraised_6_SDFFE_NP0P.net5)={vddd}
+ v(xheld.xraised_7_SDFFE_NP0P.net5)={vddd} v(xheld.xraised_8_SDFFE_NP0P.net5)={vddd}
+ v(xheld.xraised_9_SDFFE_NP0P.net5)={vddd} v(xheld.xstart_seen_DFF_PN0.net5)={vddd}
+ v(xheld.xstart_sync_0_DFF_P.net5)={vddd} v(xheld.xstart_sync_1_DFF_P.net5)={vddd}
+ v(xheld.xstate_0_DFF_PN0.net5)={vddd} v(xheld.xstate_1_DFF_PN0.net5)={vddd} v(xheld.xstate_2_DFF_PN0.net5)={vddd}
+ v(xheld.xstate_3_DFF_PN0.net5)={vddd} v(xheld.xstate_4_DFF_PN0.net5)={vddd} v(xheld.xtrack_SDFFE_PP0P.net5)=0

.control
tran $&sample $&t_end
linearize

* any state bit high is a busy sequencer
let state_zeros = v(xzeros.xstate_0_DFF_PN0.net5) + v(xzeros.xstate_1_DFF_PN0.net5)
let state_zeros = state_zeros + v(xzeros.xstate_2_DFF_PN0.net5) + v(xzeros.xstate_3_DFF_PN0.net5)
let state_zeros = state_zeros + v(xzeros.xstate_4_DFF_PN0.net5)
let state_ones = v(xones.xstate_0_DFF_PN0.net5) + v(xones.xstate_1_DFF_PN0.net5)
let state_ones = state_ones + v(xones.xstate_2_DFF_PN0.net5) + v(xones.xstate_3_DFF_PN0.net5)
let state_ones = state_ones + v(xones.xstate_4_DFF_PN0.net5)
let state_illegal = v(xillegal.xstate_0_DFF_PN0.net5) + v(xillegal.xstate_1_DFF_PN0.net5)
let state_illegal = state_illegal + v(xillegal.xstate_2_DFF_PN0.net5) + v(xillegal.xstate_3_DFF_PN0.net5)
let state_illegal = state_illegal + v(xillegal.xstate_4_DFF_PN0.net5)
let release_on = v(release_comp_en)
let held_on = v(held_comp_en)

* sample j = 0 lies before the first edge, sample j a quarter period after edge j - 1
let last = length(v(clk)) - 1
if last lt 4 * edges - 1
  echo "logic: the run holds $&last samples, too few for $&edges edges"
  quit 1
end
let busy_zeros = -1
let busy_ones = -1
let busy_illegal = -1
let conversions_started = 0
let release_was = release_on[1] gt half
let held_was = held_on[1] gt half
let j = 0
while j le edges
  let at = 4 * j - 1 + 2 * (j eq 0)
  if state_zeros[at] gt half
    let busy_zeros = j
  end
  if state_ones[at] gt half
    let busy_ones = j
  end
  if state_illegal[at] gt half
    let busy_illegal = j
  end
  let release_is = release_on[at] gt half
  let held_is = held_on[at] gt half
  let conversions_started = conversions_started + (release_is gt release_was) + (held_is gt held_was)
  let release_was = release_is
  let held_was = held_is
  let j = j + 1
end

* idle holds from the sample after the last busy one to the end, so a copy still busy at the end reads edges + 1
let cycles_to_idle = busy_zeros + 1
echo "cycles_to_idle = $&cycles_to_idle"
let cycles_to_idle = busy_ones + 1
echo "cycles_to_idle = $&cycles_to_idle"
let cycles_to_idle = busy_illegal + 1
echo "cycles_to_idle = $&cycles_to_idle"
let comparator_on_at_idle = v(zeros_comp_en)[last] gt half
echo "comparator_on_at_idle = $&comparator_on_at_idle"
let comparator_on_at_idle = v(ones_comp_en)[last] gt half
echo "comparator_on_at_idle = $&comparator_on_at_idle"
let comparator_on_at_idle = v(illegal_comp_en)[last] gt half
echo "comparator_on_at_idle = $&comparator_on_at_idle"
let eoc_at_idle = v(zeros_eoc)[last] gt half
echo "eoc_at_idle = $&eoc_at_idle"
let eoc_at_idle = v(illegal_eoc)[last] gt half
echo "eoc_at_idle = $&eoc_at_idle"
* from every flip-flop high the state was bit 0, so D holds a finished conversion and eoc stays high
let eoc_after_bit0 = v(ones_eoc)[last] gt half

* xstop: in a trial before PD, then the comparator off, both nodes held and eoc low without CLK
let before = 4 * j_before_pd - 1
let after = 4 * j_after_pd - 1
let comparator_on_before_pd = v(stop_comp_en)[before] gt half
let comparator_on_in_pd = (v(stop_comp_en)[after] gt half) + (v(stop_comp_en)[last] gt half)
let nodes_free_in_pd = (v(stop_msb_hold)[after] lt half) + (v(stop_lsb_reset)[after] lt half)
let nodes_free_in_pd = nodes_free_in_pd + (v(stop_msb_hold)[last] lt half) + (v(stop_lsb_reset)[last] lt half)
let eoc_in_pd = (v(stop_eoc)[after] gt half) + (v(stop_eoc)[last] gt half)
let eoc_after_held = v(held_eoc)[last] gt half
print eoc_after_bit0 comparator_on_before_pd comparator_on_in_pd nodes_free_in_pd eoc_in_pd conversions_started eoc_after_held
.endc
