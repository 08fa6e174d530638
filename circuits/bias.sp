* cascode bias tree
.subckt bias vdd vss iref nb nc pb pc

* reference entry
* gate at vss holds iref near 1.5 V, so the 10 Meg source leak stays near 0.3%
XMS nc vss iref vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 uA x 19 um gives about 0.21 V on the master's bottom drain at ss
XR1 nc nb vss sky130_fd_pr__res_high_po w=0.35 l=19

* nfet master, 5 units for 10 uA
XMN1a nm nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1b nm nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1c nm nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1d nm nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1e nm nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2a nb nc nm vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2b nb nc nm vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2c nb nc nm vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2d nb nc nm vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2e nb nc nm vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink for the pfet master, 2 units for 4 uA
* pb is only 0.34 V at ss, which leaves about 55 mV on each of these two
XMN3a ns nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3b ns nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4a pb nc ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4b pb nc ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pfet master, 2 units for 4 uA
XMP1a pm pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1b pm pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2a pb pc pm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2b pb pc pm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pc generator
* no cascode here, because pc sits at 0.26 V at ss
XMN5 pc nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half the unit's W/L, so its drop is about 1.4 Vdsat of a unit
XMP3 pt pc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
* replica of the unit cascode
XMP4 pc pc pt vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

Cw_nm nm vss 2f
Cw_ns ns vss 2f
Cw_pm pm vss 2f
Cw_pt pt vss 2f
.ends bias
