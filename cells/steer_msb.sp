* MSB steering cell

.subckt steer_msb SRC OUTP OUTN GP GN VBC VSS
* junction areas are computed by the kit's model (pre_layout, as/ad not given)

* cascode, 16 times the LSB cascode's width
* 3.14 uA/um at L 0.45 (tt, V_SB 1.0, V_DS 0.6): V_GS 0.95, V_ov 0.15, gm/ID 11.7, gm/gds 33
* Four 20 um fingers, because the extraction writes one device a finger and every device adds
* to each time point of the whole-DAC benches; the drains line up with the pair's COM strips.
XMC COM VBC SRC VSS sg13_hv_nmos w=80u l=0.45u ng=4

* switch pair
* 20.9 uA/um at L 0.45 (tt, V_SB 1.7, V_DS 1.0): V_GS 1.28 (1.38 ss_hot), gm/ID 5.2, gm/gds 28
XMP OUTP GP COM VSS sg13_hv_nmos w=12u l=0.45u ng=2
XMN OUTN GN COM VSS sg13_hv_nmos w=12u l=0.45u ng=2
.ends steer_msb
