* swing test case: the channel of channel.spice with a drain area on the load of stage 2
.subckt fbcell in out vdd vss vbp vbn vbc vbs
XMIN mid in vss vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=8
XMCASCODE drain vbc mid vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=4
XMLOAD drain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=30 L=1 nf=6
XMFOLLOWER vdd drain out vss sky130_fd_pr__nfet_03v3_nvt W=10 L=0.5 nf=2
.ends fbcell

.subckt fbcell_stage2 in out vdd vss vbp vbn vbo
XMIN drain in vss vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.35 nf=4
XMLOAD drain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=2 ad=2
XMFOLLOWER vdd drain out vss sky130_fd_pr__nfet_03v3_nvt W=4 L=0.5 nf=2
.ends fbcell_stage2

.subckt fbcell_stage3 in out vdd vss vbp vbn vbs vbo
XMIN drain in vss vss sky130_fd_pr__nfet_01v8_lvt W=9 L=0.35 nf=2
XMLOAD drain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=2 nf=4 m=2
XMFOLLOWER vdd drain out vss sky130_fd_pr__nfet_03v3_nvt W=30 L=0.5 nf=2
.ends fbcell_stage3

.subckt preamp_channel in tin out vdd vdd_out vss
XSTAGE1 in stage1 vdd vss vbp vbn vbc vbs fbcell
XSTAGE2 stage1 stage2 vdd vss vbp vbn vbo fbcell_stage2
XSTAGE3 stage2 out vdd_out vss vbp vbn vbs vbo fbcell_stage3
.ends preamp_channel
