.subckt drivers ph1 ph1e ph2 up1 up2 up3 dn1 dn2 dn3 ph1c ph2c clkc
+ track trackb resetb short shortb amp ampb
+ selup1 selup1b selup2 selup2b selup3 selup3b
+ seldn1 seldn1b seldn2 seldn2b seldn3 seldn3b
+ selmid1 selmid1b selmid2 selmid2b selmid3 selmid3b replica selreplica selreplicab vdd vss

* GATES
.subckt inverter in out vdd vss wn=1 wp=2
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends inverter

.subckt nand2 a b out vdd vss wn=2 wp=2
xna out a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends nand2

.subckt nor2 a b out vdd vss wn=1 wp=4
xna out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends nor2

* TRACK PHASE
* The input switches only need to be open before ph2, so their large gate load gets a plain taper.
xph1a ph1 ph1n vdd vss inverter wn=1 wp=2
xph1b ph1n ph1t vdd vss inverter wn=4 wp=8
xtrackb ph1t trackb vdd vss inverter wn=20 wp=40 $ 1.7 pF of PMOS switch gates
xtracka ph1t track1 vdd vss inverter wn=3 wp=6
xtrack track1 track vdd vss inverter wn=12 wp=24 $ 0.9 pF of NMOS switch gates

* SUMMING-NODE RESET
* The falling edge of ph1e is the sampling instant, so resetb gets the sharpest edge here.
xph1ea ph1e ph1en vdd vss inverter wn=1 wp=2
xph1eb ph1en ph1et vdd vss inverter wn=3 wp=6
xresetb ph1et resetb vdd vss inverter wn=10 wp=20 $ two 40 um lvt PMOS gates

* AMPLIFY PHASE
xph2a ph2 ph2n vdd vss inverter wn=2 wp=4
xph2b ph2n ph2t vdd vss inverter wn=4 wp=8

* The DAC path runs two inverters behind ph2t, so at ph2 falling the DAC switches open only
* after the next stage's sampler has taken the residue.
xdelaya ph2t ph2d vdd vss inverter wn=2 wp=4
xdelayb ph2d ph2late vdd vss inverter wn=6 wp=12

* OUTPUT SHORT
* Closed while the plate replica in the MDAC is empty, from ph1 rising until the replica has
* reached vcm in ph2, so the outputs stay on VCM through the gap between the phases and the OTA
* is freed only once the plates have landed. The detector's NMOS sees at most vcm on its gate, so
* it pulls down only as the replica nears vcm. The stages behind it add the last few RC of the
* landing at the hot corners, where that NMOS trips early.
xdetect replica pending vdd vss inverter wn=2 wp=0.42 $ weak pull-up, so the trip sits near the 0.8 V landing level
xholda pending holda vdd vss inverter wn=1 wp=2
xholdb holda holdb vdd vss inverter wn=1 wp=2
xholdc holdb holdc vdd vss inverter wn=1 wp=2
xholdd holdc holdd vdd vss inverter wn=1 wp=2
xholde holdd holde vdd vss inverter wn=1 wp=2
xholdf holde hold vdd vss inverter wn=2 wp=4
xshortb hold shortb vdd vss inverter wn=6 wp=12 $ three 20 um lvt PMOS gates
xshort shortb short vdd vss inverter wn=4 wp=8

* UNIT 4 AND CMFB
xampb ph2late ampb vdd vss inverter wn=6 wp=12
xamp ampb amp vdd vss inverter wn=6 wp=12

* DAC SELECT
xmid1 up1 dn1 mid1 vdd vss nor2 wn=1 wp=4
xmid2 up2 dn2 mid2 vdd vss nor2 wn=1 wp=4
xmid3 up3 dn3 mid3 vdd vss nor2 wn=1 wp=4

xselup1b ph2late up1 selup1b vdd vss nand2 wn=6 wp=6
xselup2b ph2late up2 selup2b vdd vss nand2 wn=6 wp=6
xselup3b ph2late up3 selup3b vdd vss nand2 wn=6 wp=6
xseldn1b ph2late dn1 seldn1b vdd vss nand2 wn=6 wp=6
xseldn2b ph2late dn2 seldn2b vdd vss nand2 wn=6 wp=6
xseldn3b ph2late dn3 seldn3b vdd vss nand2 wn=6 wp=6
xselmid1b ph2late mid1 selmid1b vdd vss nand2 wn=6 wp=6
xselmid2b ph2late mid2 selmid2b vdd vss nand2 wn=6 wp=6
xselmid3b ph2late mid3 selmid3b vdd vss nand2 wn=6 wp=6
xselreplicab ph2late vdd selreplicab vdd vss nand2 wn=6 wp=6 $ copy of the mid-level gate path

xselup1 selup1b selup1 vdd vss inverter wn=2 wp=4
xselup2 selup2b selup2 vdd vss inverter wn=2 wp=4
xselup3 selup3b selup3 vdd vss inverter wn=2 wp=4
xseldn1 seldn1b seldn1 vdd vss inverter wn=2 wp=4
xseldn2 seldn2b seldn2 vdd vss inverter wn=2 wp=4
xseldn3 seldn3b seldn3 vdd vss inverter wn=2 wp=4
xselmid1 selmid1b selmid1 vdd vss inverter wn=4 wp=8
xselmid2 selmid2b selmid2 vdd vss inverter wn=4 wp=8
xselmid3 selmid3b selmid3 vdd vss inverter wn=4 wp=8
xselreplica selreplicab selreplica vdd vss inverter wn=4 wp=8

* COMPARATOR CLOCKS
xph1ca ph1t ph1cn vdd vss inverter wn=2 wp=4
xph1c ph1cn ph1c vdd vss inverter wn=4 wp=8
xph2ca ph2t ph2cn vdd vss inverter wn=2 wp=4
xph2c ph2cn ph2c vdd vss inverter wn=4 wp=8
xclkc ph1et clkc vdd vss inverter wn=4 wp=8

.ends drivers
