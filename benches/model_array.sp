Model parameters: source currents, cell output conductance and output pole

* The command that runs this deck adds the corner's header and netlist, and the parameters
* c_wire and c_load, read from the core's output wire estimate and the fixture's load.

* supplies
VVDDA vdda 0 {vdda}
VVDD vdd 0 {vdd}

* terminations return to their own source, so that the output level can be moved
VVT vterm 0 {vdda}

* bias current with its source impedance
IIB vdda ibias 251u
RIB vdda ibias 10meg
CIB vdda ibias 1p

* enable through 50 ohm
VEN en_drive 0 {vdd}
REN en_drive en 50

* bias, with the array's D15 as its reference through a current probe
XB ibias en dref vbn vbc vlo vdd vdda 0 bias
VMR dref d15 0
XA dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dm8 dm9 dm10 dm11 dm12 dm13 dm14 d15
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 vbn 0 src_array

* MSB cells, every one steered to OUTP (gate high at VDDA, low at VLO as the drivers hold them)
VMP0 outp pm0 0
VMN0 outn nm0 0
XSM0 dm0 pm0 nm0 vdda vlo vbc 0 steer_msb
VMP1 outp pm1 0
VMN1 outn nm1 0
XSM1 dm1 pm1 nm1 vdda vlo vbc 0 steer_msb
VMP2 outp pm2 0
VMN2 outn nm2 0
XSM2 dm2 pm2 nm2 vdda vlo vbc 0 steer_msb
VMP3 outp pm3 0
VMN3 outn nm3 0
XSM3 dm3 pm3 nm3 vdda vlo vbc 0 steer_msb
VMP4 outp pm4 0
VMN4 outn nm4 0
XSM4 dm4 pm4 nm4 vdda vlo vbc 0 steer_msb
VMP5 outp pm5 0
VMN5 outn nm5 0
XSM5 dm5 pm5 nm5 vdda vlo vbc 0 steer_msb
VMP6 outp pm6 0
VMN6 outn nm6 0
XSM6 dm6 pm6 nm6 vdda vlo vbc 0 steer_msb
VMP7 outp pm7 0
VMN7 outn nm7 0
XSM7 dm7 pm7 nm7 vdda vlo vbc 0 steer_msb
VMP8 outp pm8 0
VMN8 outn nm8 0
XSM8 dm8 pm8 nm8 vdda vlo vbc 0 steer_msb
VMP9 outp pm9 0
VMN9 outn nm9 0
XSM9 dm9 pm9 nm9 vdda vlo vbc 0 steer_msb
VMP10 outp pm10 0
VMN10 outn nm10 0
XSM10 dm10 pm10 nm10 vdda vlo vbc 0 steer_msb
VMP11 outp pm11 0
VMN11 outn nm11 0
XSM11 dm11 pm11 nm11 vdda vlo vbc 0 steer_msb
VMP12 outp pm12 0
VMN12 outn nm12 0
XSM12 dm12 pm12 nm12 vdda vlo vbc 0 steer_msb
VMP13 outp pm13 0
VMN13 outn nm13 0
XSM13 dm13 pm13 nm13 vdda vlo vbc 0 steer_msb
VMP14 outp pm14 0
VMN14 outn nm14 0
XSM14 dm14 pm14 nm14 vdda vlo vbc 0 steer_msb

* LSB cells
* LSB cells
VLP0 outp pl0 0
VLN0 outn nl0 0
XSL0 dl0 pl0 nl0 vdda vlo vbc 0 steer_lsb
VLP1 outp pl1 0
VLN1 outn nl1 0
XSL1 dl1 pl1 nl1 vdda vlo vbc 0 steer_lsb
VLP2 outp pl2 0
VLN2 outn nl2 0
XSL2 dl2 pl2 nl2 vdda vlo vbc 0 steer_lsb
VLP3 outp pl3 0
VLN3 outn nl3 0
XSL3 dl3 pl3 nl3 vdda vlo vbc 0 steer_lsb
VLP4 outp pl4 0
VLN4 outn nl4 0
XSL4 dl4 pl4 nl4 vdda vlo vbc 0 steer_lsb
VLP5 outp pl5 0
VLN5 outn nl5 0
XSL5 dl5 pl5 nl5 vdda vlo vbc 0 steer_lsb
VLP6 outp pl6 0
VLN6 outn nl6 0
XSL6 dl6 pl6 nl6 vdda vlo vbc 0 steer_lsb
VLP7 outp pl7 0
VLN7 outn nl7 0
XSL7 dl7 pl7 nl7 vdda vlo vbc 0 steer_lsb
VLP8 outp pl8 0
VLN8 outn nl8 0
XSL8 dl8 pl8 nl8 vdda vlo vbc 0 steer_lsb
VLP9 outp pl9 0
VLN9 outn nl9 0
XSL9 dl9 pl9 nl9 vdda vlo vbc 0 steer_lsb
VLP10 outp pl10 0
VLN10 outn nl10 0
XSL10 dl10 pl10 nl10 vdda vlo vbc 0 steer_lsb
VLP11 outp pl11 0
VLN11 outn nl11 0
XSL11 dl11 pl11 nl11 vdda vlo vbc 0 steer_lsb
VLP12 outp pl12 0
VLN12 outn nl12 0
XSL12 dl12 pl12 nl12 vdda vlo vbc 0 steer_lsb
VLP13 outp pl13 0
VLN13 outn nl13 0
XSL13 dl13 pl13 nl13 vdda vlo vbc 0 steer_lsb
VLP14 outp pl14 0
VLN14 outn nl14 0
XSL14 dl14 pl14 nl14 vdda vlo vbc 0 steer_lsb

* output network as in the core: terminations, wire estimate, load
XT outp outn vterm 0 term
CWP outp 0 {c_wire}
CWN outn 0 {c_wire}
CLP outp 0 {c_load}
CLN outn 0 {c_load}

* test currents for the output impedance
IZP outp 0 dc 0 ac 1
IZN outn 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* currents with the outputs at their operating level
op
wrdata currents_high.txt v(vterm) v(outp) v(outn) i(vmr) i(vmp0) i(vmp1) i(vmp2) i(vmp3) i(vmp4) i(vmp5) i(vmp6) i(vmp7) i(vmp8) i(vmp9) i(vmp10) i(vmp11) i(vmp12) i(vmp13) i(vmp14) i(vmn0) i(vmn1) i(vmn2) i(vmn3) i(vmn4) i(vmn5) i(vmn6) i(vmn7) i(vmn8) i(vmn9) i(vmn10) i(vmn11) i(vmn12) i(vmn13) i(vmn14) i(vlp0) i(vlp1) i(vlp2) i(vlp3) i(vlp4) i(vlp5) i(vlp6) i(vlp7) i(vlp8) i(vlp9) i(vlp10) i(vlp11) i(vlp12) i(vlp13) i(vlp14) i(vln0) i(vln1) i(vln2) i(vln3) i(vln4) i(vln5) i(vln6) i(vln7) i(vln8) i(vln9) i(vln10) i(vln11) i(vln12) i(vln13) i(vln14)

* the same with the outputs 0.1 V lower
let vterm_high = v(vterm)
let vterm_low = v(vterm) - 0.1
set vterm_high = "$&vterm_high"
set vterm_low = "$&vterm_low"
alter vvt dc = $vterm_low
op
wrdata currents_low.txt v(vterm) v(outp) v(outn) i(vmr) i(vmp0) i(vmp1) i(vmp2) i(vmp3) i(vmp4) i(vmp5) i(vmp6) i(vmp7) i(vmp8) i(vmp9) i(vmp10) i(vmp11) i(vmp12) i(vmp13) i(vmp14) i(vmn0) i(vmn1) i(vmn2) i(vmn3) i(vmn4) i(vmn5) i(vmn6) i(vmn7) i(vmn8) i(vmn9) i(vmn10) i(vmn11) i(vmn12) i(vmn13) i(vmn14) i(vlp0) i(vlp1) i(vlp2) i(vlp3) i(vlp4) i(vlp5) i(vlp6) i(vlp7) i(vlp8) i(vlp9) i(vlp10) i(vlp11) i(vlp12) i(vlp13) i(vlp14) i(vln0) i(vln1) i(vln2) i(vln3) i(vln4) i(vln5) i(vln6) i(vln7) i(vln8) i(vln9) i(vln10) i(vln11) i(vln12) i(vln13) i(vln14)

* impedance of each output node, one test current at a time
alter vvt dc = $vterm_high
ac lin 5 20meg 100meg
wrdata impedance_p.txt v(outp)
alter izp ac = 0
alter izn ac = 1
ac lin 5 20meg 100meg
wrdata impedance_n.txt v(outn)
.endc
.end
