* pfd: tristate phase-frequency detector with trim stretch

* inverter
.subckt pfd_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
XMn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_inv

* nand2, input a next to the output
.subckt pfd_nand2 a b y vdd vss wn=0.84 wp=0.84
XMna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_nand2

* nand3, input a next to the output
.subckt pfd_nand3 a b c y vdd vss wn=1.26 wp=0.84
XMna y a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_nand3

* nor2, input a next to the output
.subckt pfd_nor2 a b y vdd vss wn=0.42 wp=1.68
XMna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMpa y a mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpb mid b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_nor2

* symmetric nand2
* Each input sits once at the top and once at the bottom of a half-width stack, so a and b
* load their drivers alike.
.subckt pfd_nand2s a b y vdd vss wh=0.42 wp=0.84
XMna1 y a mid1 vss sky130_fd_pr__nfet_01v8 w={wh} l=0.15 ad={wh*0.29} as={wh*0.29} pd={2*(wh+0.29)} ps={2*(wh+0.29)}
XMnb1 mid1 b vss vss sky130_fd_pr__nfet_01v8 w={wh} l=0.15 ad={wh*0.29} as={wh*0.29} pd={2*(wh+0.29)} ps={2*(wh+0.29)}
XMnb2 y b mid2 vss sky130_fd_pr__nfet_01v8 w={wh} l=0.15 ad={wh*0.29} as={wh*0.29} pd={2*(wh+0.29)} ps={2*(wh+0.29)}
XMna2 mid2 a vss vss sky130_fd_pr__nfet_01v8 w={wh} l=0.15 ad={wh*0.29} as={wh*0.29} pd={2*(wh+0.29)} ps={2*(wh+0.29)}
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_nand2s

* symmetric nor2
.subckt pfd_nor2s a b y vdd vss wn=0.42 wh=0.84
XMna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMpa1 y a mid1 vdd sky130_fd_pr__pfet_01v8 w={wh} l=0.15 ad={wh*0.29} as={wh*0.29} pd={2*(wh+0.29)} ps={2*(wh+0.29)}
XMpb1 mid1 b vdd vdd sky130_fd_pr__pfet_01v8 w={wh} l=0.15 ad={wh*0.29} as={wh*0.29} pd={2*(wh+0.29)} ps={2*(wh+0.29)}
XMpb2 y b mid2 vdd sky130_fd_pr__pfet_01v8 w={wh} l=0.15 ad={wh*0.29} as={wh*0.29} pd={2*(wh+0.29)} ps={2*(wh+0.29)}
XMpa2 mid2 a vdd vdd sky130_fd_pr__pfet_01v8 w={wh} l=0.15 ad={wh*0.29} as={wh*0.29} pd={2*(wh+0.29)} ps={2*(wh+0.29)}
.ends pfd_nor2s

* transmission gate
.subckt pfd_tg a y on off vdd vss wn=0.42 wp=0.84
XMn a on y vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMp a off y vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_tg

.subckt pfd vdd vss ref fb trim_mode en_rep tm_up tm_dn ibn_dly clk up upb dn dnb rup rupb rdn rdnb

* buffer the inputs
Xrin1 ref ref_b vdd vss pfd_inv wn=0.42 wp=0.84 ; about 2 fF on the 1 kohm source
Xrin2 ref_b ref_buf vdd vss pfd_inv wn=0.84 wp=1.68 ; three gate loads and a wire
Xfin1 fb fb_b vdd vss pfd_inv wn=0.42 wp=0.84 ; copy of the ref path
Xfin2 fb_b fb_buf vdd vss pfd_inv wn=0.84 wp=1.68 ; copy of the ref path
Cref_buf ref_buf vss 2f ; wire to the multiplexer and clock drivers
Cfb_buf fb_buf vss 2f ; copy of the ref wire

* drive the search-logic clock, with a dummy on fb
* The clock leaves through its own driver, so the logic's load reaches ref_buf only through
* a gate that fb_buf also drives.
Xrck1 ref_buf clk_b vdd vss pfd_inv wn=0.42 wp=0.84 ; light load on ref_buf
Xrck2 clk_b clk vdd vss pfd_inv wn=0.84 wp=1.68 ; clkbuf_1 input and 5 fF of wire
Xfck1 fb_buf dummy_b vdd vss pfd_inv wn=0.42 wp=0.84 ; copy of the clock driver
Xfck2 dummy_b dummy vdd vss pfd_inv wn=0.84 wp=1.68 ; copy of the clock driver
XMdn dummy_out dummy vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.15 as=0.15 pd=1.62 ps=1.62 ; clkbuf_1 input n
XMdp dummy_out dummy vdd vdd sky130_fd_pr__pfet_01v8 w=0.79 l=0.15 ad=0.23 as=0.23 pd=2.16 ps=2.16 ; clkbuf_1 input p
Cdummy dummy vss 5f ; the clock wire

* latch the mode while both inputs are low
Xopen ref_buf fb_buf open vdd vss pfd_nor2s ; loads both buffers alike
Xopen_b open open_b vdd vss pfd_inv ; minimum, static most of the cycle
Xlin trim_mode mode open open_b vdd vss pfd_tg ; minimum, one latch input
Xlinv mode mode_b vdd vss pfd_inv ; minimum
Xlfb mode_b mode_fb vdd vss pfd_inv wn=0.42 wp=0.42 ; weak keeper
Xlhold mode_fb mode open_b open vdd vss pfd_tg ; minimum
Xlout mode_b trim vdd vss pfd_inv ; seven gate loads, static

* drive the multiplexer selects
* The ref multiplexer's select is tied to normal through the same two inverters, so both
* multiplexers' gates see the same drive and kick.
Xfsel1 trim fsel_b vdd vss pfd_inv ; minimum, static
Xfsel2 fsel_b fsel vdd vss pfd_inv ; minimum, static
Xrsel1 vss rsel_b vdd vss pfd_inv ; same as fsel1
Xrsel2 rsel_b rsel vdd vss pfd_inv ; same as fsel2
Xtsel1 trim tie_b vdd vss pfd_inv ; minimum, static
Xtsel2 tie_b tie vdd vss pfd_inv ; minimum, static

* drive and select the flop clocks
Xrclk1 ref_buf ref_clk_b vdd vss pfd_inv wn=0.84 wp=1.68 ; drives the larger stage
Xrclk2 ref_clk_b ref_drv vdd vss pfd_inv wn=1.68 wp=3.36 ; both flops in trim mode
Xfclk1 fb_buf fb_clk_b vdd vss pfd_inv wn=0.84 wp=1.68 ; copy of the ref path
Xfclk2 fb_clk_b fb_drv vdd vss pfd_inv wn=1.68 wp=3.36 ; copy of the ref path
Xrma ref_drv clk_up rsel_b rsel vdd vss pfd_tg wn=1.68 wp=3.36 ; on, about 10 fF of flop input
Xrmb fb_drv clk_up rsel rsel_b vdd vss pfd_tg wn=1.68 wp=3.36 ; off, matches fmb
Xfma fb_drv clk_dn fsel_b fsel vdd vss pfd_tg wn=1.68 wp=3.36 ; fb in normal mode
Xfmb ref_drv clk_dn fsel fsel_b vdd vss pfd_tg wn=1.68 wp=3.36 ; ref in trim mode

* store the up edge
Xuarm_b reset_b arm_up arm_up_b vdd vss pfd_nand2 ; minimum, internal
Xuarm clk_up arm_up_b arm_up vdd vss pfd_nand2 ; minimum, internal
Xuset clk_up arm_up reset_b set_up_b vdd vss pfd_nand3 ; clock at the top for the fast set
Xuq set_up_b q_up_b q_up vdd vss pfd_nand2 ; minimum, latch
Xuq_b reset_b q_up q_up_b vdd vss pfd_nand2 ; minimum, latch
Xup_p q_up_b p_up vdd vss pfd_inv wn=1 wp=2 ; keeps the output loads off the latch
Xup_pb q_up pb_up vdd vss pfd_inv wn=1 wp=2 ; keeps the output loads off the latch

* store the down edge
Xdarm_b reset_b arm_dn arm_dn_b vdd vss pfd_nand2 ; copy of the up flop
Xdarm clk_dn arm_dn_b arm_dn vdd vss pfd_nand2 ; copy of the up flop
Xdset clk_dn arm_dn reset_b set_dn_b vdd vss pfd_nand3 ; copy of the up flop
Xdq set_dn_b q_dn_b q_dn vdd vss pfd_nand2 ; copy of the up flop
Xdq_b reset_b q_dn q_dn_b vdd vss pfd_nand2 ; copy of the up flop
Xdn_p q_dn_b p_dn vdd vss pfd_inv wn=1 wp=2 ; copy of the up flop
Xdn_pb q_dn pb_dn vdd vss pfd_inv wn=1 wp=2 ; copy of the up flop
Cp_up p_up vss 2f ; wire to the output gates
Cpb_up pb_up vss 2f ; wire to the output gates
Cp_dn p_dn vss 2f ; wire to the output gates
Cpb_dn pb_dn vss 2f ; wire to the output gates

* tie the two sides in trim mode
* In trim mode both flops see the same edges, so their clocks and buffered outputs are tied
* together. Flop and buffer mismatch then averages out of the replica's up and down widths.
Xtie_clk clk_up clk_dn tie tie_b vdd vss pfd_tg wn=1.68 wp=3.36 ; as strong as a multiplexer leg
Xtie_p p_up p_dn tie tie_b vdd vss pfd_tg wn=1.68 wp=3.36 ; stronger than the buffer
Xtie_pb pb_up pb_dn tie tie_b vdd vss pfd_tg wn=1.68 wp=3.36 ; stronger than the buffer

* reset both flops, five inverters setting the normal overlap
Xboth q_up q_dn both_b vdd vss pfd_nand2s ; equal load on both flops
Xshort1 both_b short1 vdd vss pfd_inv ; minimum, delay
Xshort2 short1 short2 vdd vss pfd_inv ; minimum, delay
Xshort3 short2 short3 vdd vss pfd_inv ; minimum, delay
Xshort4 short3 short4 vdd vss pfd_inv ; minimum, delay
Xshort5 short4 both_short vdd vss pfd_inv ; minimum, ramp switches and reset gate
Xreset both_short sense_buf reset_b vdd vss pfd_nand2 wn=1.68 wp=1.68 ; six flop inputs
Creset_b reset_b vss 3f ; wire to both flops

* bias the trim stretch
* The pmos mirror is off in normal mode. Its gate node is kept small, so it settles within
* a few ns of trim mode.
XMdiode ibn_dly ibn_dly vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 uA at about 0.77 V
XMmirror pbias ibn_dly mirror_src vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 uA to the pmos diode
XMmirror_en mirror_src trim vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, a few mV
XMpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small gate for fast settling
Xtrim_b trim trim_b vdd vss pfd_inv ; minimum, static

* ramp during the trim stretch
* The sink runs all through trim mode and is steered between vdd and the ramp, so its drain
* stays put and its channel charge never reaches the ramp.
XMsink steer ibn_dly sink_src vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA, twice the diode
XMsink_en sink_src trim vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch, a few mV
XMramp ramp both_short steer vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; steers 10 uA
XMidle vdd both_b steer vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; same as the ramp leg
XMprech ramp both_short vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; restores the ramp in about 0.2 ns
XCramp ramp vss sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 ; 9.7 fF, sets the 2 ns

* detect the end of the ramp
* The ramp ends at the sense device's gate voltage for the 20 uA load, so its swing follows
* the supply. The low supply of the slow corner then offsets its high cap and slow gates.
XMsense sense ramp sense_src vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; threshold near 0.63 V at 20 uA
XMsense_en sense_src trim vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch, a few mV
XMload sense pbias load_src vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 20 uA, four times the diode
XMload_en load_src both_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; on only during the stretch
XMsense_off sense trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds sense high in normal mode
Xsense1 sense sense_b vdd vss pfd_inv ; small load on sense
Xsense2 sense_b sense_buf vdd vss pfd_inv wn=0.84 wp=1.68 ; drives the reset gate

* invert the test inputs
Xtm_up_b tm_up en_rep tm_up_b vdd vss pfd_nor2 ; minimum, static; also stops the main chain while parked
Xtm_up_x tm_up_b tm_up_x vdd vss pfd_inv ; minimum, static
Xtm_dn_b tm_dn en_rep tm_dn_b vdd vss pfd_nor2 ; minimum, static; also stops the main chain while parked
Xtm_dn_x tm_dn_b tm_dn_x vdd vss pfd_inv ; minimum, static

* gate and drive the outputs
* Every line has four stages: a nand or nor that forms the pulse from one of the flop's two latch
* outputs, a cross-coupled nand pair, a nand that gates it with its pump's enable, and an
* inverter. The two latch outputs are a gate delay apart, about 75 ps, and first gave each pair
* that long an overlap, with both steering switches on, at one edge and 5 ps at the other; the
* up and down sides share their current differently while both switches conduct, 2.5 fC a trim
* pulse at 100 ps. The cross-coupled pair lets each line fall only after its partner has risen,
* so both edges of every pair overlap by one nand delay whichever latch output comes first, and
* the switches make before they break. A parked pump gets both lines of each pair low.
Xen_rep_b en_rep en_rep_b vdd vss pfd_inv ; minimum, static; the main pump runs while the replica is parked

* drive up and upb
Xup_nand pb_up tm_up_b up_x vdd vss pfd_nand2 wn=1.68 wp=1.68 ; equal drive to the nor
Xupb_nor p_up tm_up_x upb_x vdd vss pfd_nor2 wn=0.84 wp=3.36 ; equal drive to the nand
Xup_pair upb_g upb_x up_g vdd vss pfd_nand2 wn=1.68 wp=1.68 ; partner first, for the overlap
Xupb_pair up_g up_x upb_g vdd vss pfd_nand2 wn=1.68 wp=1.68 ; partner first, for the overlap
Xup_en up_g en_rep_b up_y vdd vss pfd_nand2 wn=2.4 wp=2.4 ; same load on the gate as dn_en
Xupb_en upb_g en_rep_b upb_y vdd vss pfd_nand2 wn=2.4 wp=2.4 ; same load on the gate as dnb_en
Xup_out up_y up vdd vss pfd_inv wn=3.0 wp=2.4 ; 60 fF bootstrap in series with its gate
Xupb_out upb_y upb vdd vss pfd_inv wn=3.0 wp=2.4 ; 60 fF bootstrap in series with its gate

* drive dn and dnb
Xdn_nand pb_dn tm_dn_b dn_x vdd vss pfd_nand2 wn=1.68 wp=1.68 ; same gate as up
Xdnb_nor p_dn tm_dn_x dnb_x vdd vss pfd_nor2 wn=0.84 wp=3.36 ; same gate as upb
Xdn_pair dnb_g dnb_x dn_g vdd vss pfd_nand2 wn=1.68 wp=1.68 ; copy of up_pair
Xdnb_pair dn_g dn_x dnb_g vdd vss pfd_nand2 wn=1.68 wp=1.68 ; copy of upb_pair
Xdn_en dn_g en_rep_b dn_y vdd vss pfd_nand2 wn=2.4 wp=2.4 ; copy of up_en
Xdnb_en dnb_g en_rep_b dnb_y vdd vss pfd_nand2 wn=2.4 wp=2.4 ; copy of upb_en
Xdn_out dn_y dn vdd vss pfd_inv wn=3.0 wp=2.4 ; copy of up_out
Xdnb_out dnb_y dnb vdd vss pfd_inv wn=3.0 wp=2.6 ; rises into more gate wiring than upb

* drive the replica, crosswise
* The replica gates are one and a half times the main sizes, because their mismatch reads
* as pump mismatch during trim. en_rep takes the place of the test inputs at the first
* stage, so every stage sees the same gate as the main pump's, and the chain stands still
* while the replica is parked.
Xrup_nand pb_dn en_rep rup_x vdd vss pfd_nand2 wn=2.52 wp=2.52 ; equal drive to the nor
Xrupb_nor p_dn en_rep_b rupb_x vdd vss pfd_nor2 wn=1.26 wp=5.04 ; equal drive to the nand
Xrup_pair rupb_g rupb_x rup_g vdd vss pfd_nand2 wn=2.52 wp=2.52 ; partner first, for the overlap
Xrupb_pair rup_g rup_x rupb_g vdd vss pfd_nand2 wn=2.52 wp=2.52 ; partner first, for the overlap
Xrup_en rup_g en_rep rup_y vdd vss pfd_nand2 wn=3.6 wp=3.6 ; same load on the gate as rdn_en
Xrupb_en rupb_g en_rep rupb_y vdd vss pfd_nand2 wn=3.6 wp=3.6 ; same load on the gate as rdnb_en
Xrup_out rup_y rup vdd vss pfd_inv wn=4.8 wp=3.3 ; bootstrap of the replica's up switch
Xrupb_out rupb_y rupb vdd vss pfd_inv wn=4.8 wp=3.3 ; bootstrap of the replica's up dump switch
Xrdn_nand pb_up en_rep rdn_x vdd vss pfd_nand2 wn=2.52 wp=2.52 ; same gate as rup
Xrdnb_nor p_up en_rep_b rdnb_x vdd vss pfd_nor2 wn=1.26 wp=5.04 ; same gate as rupb
Xrdn_pair rdnb_g rdnb_x rdn_g vdd vss pfd_nand2 wn=2.52 wp=2.52 ; copy of rup_pair
Xrdnb_pair rdn_g rdn_x rdnb_g vdd vss pfd_nand2 wn=2.52 wp=2.52 ; copy of rupb_pair
Xrdn_en rdn_g en_rep rdn_y vdd vss pfd_nand2 wn=3.6 wp=3.6 ; copy of rup_en
Xrdnb_en rdnb_g en_rep rdnb_y vdd vss pfd_nand2 wn=3.6 wp=3.6 ; copy of rupb_en
Xrdn_out rdn_y rdn vdd vss pfd_inv wn=4.8 wp=3.3 ; copy of rup_out
Xrdnb_out rdnb_y rdnb vdd vss pfd_inv wn=4.8 wp=3.6 ; rises into more gate wiring than rupb

.ends pfd
