Unit array: source currents with every drain at its cascode's level

* supply
VVDDA vdda 0 {vdda}

* bias current with its source impedance
VMI vdda vdda_ibias 0
IIB vdda_ibias ibias 251u
RIB vdda_ibias ibias 10meg
CIB vdda_ibias ibias 1p

* reference path of the bias: input resistor, cascode drop, reference cascode into D15
XRIN ibias vbc 0 rppd w=2u l=3.6u b=0
XMPC vbn vbn vbc vbc sg13_hv_pmos w=400u l=0.9u ng=16
XMCR vbn vbc dref 0 sg13_hv_nmos w=80u l=0.45u ng=4
VMR dref d15 0

XA d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 vbn 0 src_array

* MSB cascodes as in steer_msb, drains to VDDA through the current probes
XMC0 cd0 vbc d0 0 sg13_hv_nmos w=80u l=0.45u ng=4
VMD0 vdda cd0 0
XMC1 cd1 vbc d1 0 sg13_hv_nmos w=80u l=0.45u ng=4
VMD1 vdda cd1 0
XMC2 cd2 vbc d2 0 sg13_hv_nmos w=80u l=0.45u ng=4
VMD2 vdda cd2 0
XMC3 cd3 vbc d3 0 sg13_hv_nmos w=80u l=0.45u ng=4
VMD3 vdda cd3 0
XMC4 cd4 vbc d4 0 sg13_hv_nmos w=80u l=0.45u ng=4
VMD4 vdda cd4 0
XMC5 cd5 vbc d5 0 sg13_hv_nmos w=80u l=0.45u ng=4
VMD5 vdda cd5 0
XMC6 cd6 vbc d6 0 sg13_hv_nmos w=80u l=0.45u ng=4
VMD6 vdda cd6 0
XMC7 cd7 vbc d7 0 sg13_hv_nmos w=80u l=0.45u ng=4
VMD7 vdda cd7 0
XMC8 cd8 vbc d8 0 sg13_hv_nmos w=80u l=0.45u ng=4
VMD8 vdda cd8 0
XMC9 cd9 vbc d9 0 sg13_hv_nmos w=80u l=0.45u ng=4
VMD9 vdda cd9 0
XMC10 cd10 vbc d10 0 sg13_hv_nmos w=80u l=0.45u ng=4
VMD10 vdda cd10 0
XMC11 cd11 vbc d11 0 sg13_hv_nmos w=80u l=0.45u ng=4
VMD11 vdda cd11 0
XMC12 cd12 vbc d12 0 sg13_hv_nmos w=80u l=0.45u ng=4
VMD12 vdda cd12 0
XMC13 cd13 vbc d13 0 sg13_hv_nmos w=80u l=0.45u ng=4
VMD13 vdda cd13 0
XMC14 cd14 vbc d14 0 sg13_hv_nmos w=80u l=0.45u ng=4
VMD14 vdda cd14 0

* LSB cascodes as in steer_lsb
XLC0 cl0 vbc l0 0 sg13_hv_nmos w=5u l=0.45u ng=1
VML0 vdda cl0 0
XLC1 cl1 vbc l1 0 sg13_hv_nmos w=5u l=0.45u ng=1
VML1 vdda cl1 0
XLC2 cl2 vbc l2 0 sg13_hv_nmos w=5u l=0.45u ng=1
VML2 vdda cl2 0
XLC3 cl3 vbc l3 0 sg13_hv_nmos w=5u l=0.45u ng=1
VML3 vdda cl3 0
XLC4 cl4 vbc l4 0 sg13_hv_nmos w=5u l=0.45u ng=1
VML4 vdda cl4 0
XLC5 cl5 vbc l5 0 sg13_hv_nmos w=5u l=0.45u ng=1
VML5 vdda cl5 0
XLC6 cl6 vbc l6 0 sg13_hv_nmos w=5u l=0.45u ng=1
VML6 vdda cl6 0
XLC7 cl7 vbc l7 0 sg13_hv_nmos w=5u l=0.45u ng=1
VML7 vdda cl7 0
XLC8 cl8 vbc l8 0 sg13_hv_nmos w=5u l=0.45u ng=1
VML8 vdda cl8 0
XLC9 cl9 vbc l9 0 sg13_hv_nmos w=5u l=0.45u ng=1
VML9 vdda cl9 0
XLC10 cl10 vbc l10 0 sg13_hv_nmos w=5u l=0.45u ng=1
VML10 vdda cl10 0
XLC11 cl11 vbc l11 0 sg13_hv_nmos w=5u l=0.45u ng=1
VML11 vdda cl11 0
XLC12 cl12 vbc l12 0 sg13_hv_nmos w=5u l=0.45u ng=1
VML12 vdda cl12 0
XLC13 cl13 vbc l13 0 sg13_hv_nmos w=5u l=0.45u ng=1
VML13 vdda cl13 0
XLC14 cl14 vbc l14 0 sg13_hv_nmos w=5u l=0.45u ng=1
VML14 vdda cl14 0

.control
set num_threads=1
op
set wr_vecnames
set wr_singlescale
wrdata currents.txt i(vmd0) i(vmd1) i(vmd2) i(vmd3) i(vmd4) i(vmd5) i(vmd6) i(vmd7) i(vmd8) i(vmd9) i(vmd10) i(vmd11) i(vmd12) i(vmd13) i(vmd14) i(vml0) i(vml1) i(vml2) i(vml3) i(vml4) i(vml5) i(vml6) i(vml7) i(vml8) i(vml9) i(vml10) i(vml11) i(vml12) i(vml13) i(vml14) i(vmr)
let vbn_v = v(vbn)
let dref_v = v(dref)
let vbc_v = v(vbc)
let ref_ua = 1e6 * i(vmr)
echo "vbn_v = $&vbn_v"
echo "vbc_v = $&vbc_v"
echo "dref_v = $&dref_v"
echo "ref_ua = $&ref_ua"
.endc
.end
