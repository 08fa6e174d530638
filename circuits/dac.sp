* steered current dac, units x 0.5 uA a side
.subckt dac vdd vss bit bitn outp outn nb nc pb pc params: units=3

* pfet side
* one pfet unit, 2 uA, of which units/4 is steered and the rest dumped
XMP1 pm pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* splitters sized so pm sits where a unit cascode puts it
* 1.03 um off each width cancels the narrow-width shift of the pfet model, which is 5% at units=1 otherwise
XMP2 ps pc pm vdd sky130_fd_pr__pfet_01v8 w={10*units-1.03} l=2 ad={0.29*(10*units-1.03)} as={0.29*(10*units-1.03)} pd={2*(10*units-1.03)+0.58} ps={2*(10*units-1.03)+0.58}
XMP3 pd pc pm vdd sky130_fd_pr__pfet_01v8 w={10*(4-units)-1.03} l=2 ad={0.29*(10*(4-units)-1.03)} as={0.29*(10*(4-units)-1.03)} pd={2*(10*(4-units)-1.03)+0.58} ps={2*(10*(4-units)-1.03)+0.58}
* dump load, holds pd near the output pins so both splitters see about the same VDS
XMP6 vss vss pd pd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt switches, so they still conduct with an output at 0.8 V at ss
XMP4 outp bit ps vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP5 outn bitn ps vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nfet side
* one nfet unit with its own cascode, so nm matches the bias master
XMN1 nm nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 nx nc nm vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt splitters on nc put nx near 0.44 V, l=4 keeps their DIBL split error below 1%
XMN3 ns nc nx vss sky130_fd_pr__nfet_01v8_lvt w={7*units} l=4 ad={2.03*units} as={2.03*units} pd={14*units+0.58} ps={14*units+0.58}
XMN4 nd nc nx vss sky130_fd_pr__nfet_01v8_lvt w={7*(4-units)} l=4 ad={2.03*(4-units)} as={2.03*(4-units)} pd={14*(4-units)+0.58} ps={14*(4-units)+0.58}
* dump load, one VGS below vdd
XMN7 vdd vdd nd vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt switches
XMN5 outp bit ns vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN6 outn bitn ns vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

Cw_pm pm vss 2f
Cw_ps ps vss 2f
Cw_pd pd vss 2f
Cw_nm nm vss 2f
Cw_nx nx vss 2f
Cw_ns ns vss 2f
Cw_nd nd vss 2f
.ends dac
