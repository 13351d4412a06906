* tansy_core
.subckt tansy_core
+ TM0 TM1 TM2 TM3 TM4 TM5 TM6 TM7 TM8 TM9 TM10 TM11 TM12 TM13 TM14
+ TL0 TL1 TL2 TL3 TL4 TL5 TL6 TL7 TL8 TL9 TL10 TL11 TL12 TL13 TL14
+ CLK EN IBIAS OUTP OUTN VTERM VDD VDDA VSS

* clock
xclk CLK EN CK CKB VDD VDDA VSS clk_drv

* bias, VLO rail and the MSB reference source D15
xbias IBIAS EN D15 VBN VBC VLO VDD VDDA VSS bias

* unit array
xarray D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 VBN VSS src_array

* MSB cells
xlm0 TM0 CK CKB GPM0 GNM0 VDD VDDA VLO VSS latch_drv_msb
xsm0 D0 OUTP OUTN GPM0 GNM0 VBC VSS steer_msb
xlm1 TM1 CK CKB GPM1 GNM1 VDD VDDA VLO VSS latch_drv_msb
xsm1 D1 OUTP OUTN GPM1 GNM1 VBC VSS steer_msb
xlm2 TM2 CK CKB GPM2 GNM2 VDD VDDA VLO VSS latch_drv_msb
xsm2 D2 OUTP OUTN GPM2 GNM2 VBC VSS steer_msb
xlm3 TM3 CK CKB GPM3 GNM3 VDD VDDA VLO VSS latch_drv_msb
xsm3 D3 OUTP OUTN GPM3 GNM3 VBC VSS steer_msb
xlm4 TM4 CK CKB GPM4 GNM4 VDD VDDA VLO VSS latch_drv_msb
xsm4 D4 OUTP OUTN GPM4 GNM4 VBC VSS steer_msb
xlm5 TM5 CK CKB GPM5 GNM5 VDD VDDA VLO VSS latch_drv_msb
xsm5 D5 OUTP OUTN GPM5 GNM5 VBC VSS steer_msb
xlm6 TM6 CK CKB GPM6 GNM6 VDD VDDA VLO VSS latch_drv_msb
xsm6 D6 OUTP OUTN GPM6 GNM6 VBC VSS steer_msb
xlm7 TM7 CK CKB GPM7 GNM7 VDD VDDA VLO VSS latch_drv_msb
xsm7 D7 OUTP OUTN GPM7 GNM7 VBC VSS steer_msb
xlm8 TM8 CK CKB GPM8 GNM8 VDD VDDA VLO VSS latch_drv_msb
xsm8 D8 OUTP OUTN GPM8 GNM8 VBC VSS steer_msb
xlm9 TM9 CK CKB GPM9 GNM9 VDD VDDA VLO VSS latch_drv_msb
xsm9 D9 OUTP OUTN GPM9 GNM9 VBC VSS steer_msb
xlm10 TM10 CK CKB GPM10 GNM10 VDD VDDA VLO VSS latch_drv_msb
xsm10 D10 OUTP OUTN GPM10 GNM10 VBC VSS steer_msb
xlm11 TM11 CK CKB GPM11 GNM11 VDD VDDA VLO VSS latch_drv_msb
xsm11 D11 OUTP OUTN GPM11 GNM11 VBC VSS steer_msb
xlm12 TM12 CK CKB GPM12 GNM12 VDD VDDA VLO VSS latch_drv_msb
xsm12 D12 OUTP OUTN GPM12 GNM12 VBC VSS steer_msb
xlm13 TM13 CK CKB GPM13 GNM13 VDD VDDA VLO VSS latch_drv_msb
xsm13 D13 OUTP OUTN GPM13 GNM13 VBC VSS steer_msb
xlm14 TM14 CK CKB GPM14 GNM14 VDD VDDA VLO VSS latch_drv_msb
xsm14 D14 OUTP OUTN GPM14 GNM14 VBC VSS steer_msb

* LSB cells
xll0 TL0 CK CKB GPL0 GNL0 VDD VDDA VLO VSS latch_drv_lsb
xsl0 L0 OUTP OUTN GPL0 GNL0 VBC VSS steer_lsb
xll1 TL1 CK CKB GPL1 GNL1 VDD VDDA VLO VSS latch_drv_lsb
xsl1 L1 OUTP OUTN GPL1 GNL1 VBC VSS steer_lsb
xll2 TL2 CK CKB GPL2 GNL2 VDD VDDA VLO VSS latch_drv_lsb
xsl2 L2 OUTP OUTN GPL2 GNL2 VBC VSS steer_lsb
xll3 TL3 CK CKB GPL3 GNL3 VDD VDDA VLO VSS latch_drv_lsb
xsl3 L3 OUTP OUTN GPL3 GNL3 VBC VSS steer_lsb
xll4 TL4 CK CKB GPL4 GNL4 VDD VDDA VLO VSS latch_drv_lsb
xsl4 L4 OUTP OUTN GPL4 GNL4 VBC VSS steer_lsb
xll5 TL5 CK CKB GPL5 GNL5 VDD VDDA VLO VSS latch_drv_lsb
xsl5 L5 OUTP OUTN GPL5 GNL5 VBC VSS steer_lsb
xll6 TL6 CK CKB GPL6 GNL6 VDD VDDA VLO VSS latch_drv_lsb
xsl6 L6 OUTP OUTN GPL6 GNL6 VBC VSS steer_lsb
xll7 TL7 CK CKB GPL7 GNL7 VDD VDDA VLO VSS latch_drv_lsb
xsl7 L7 OUTP OUTN GPL7 GNL7 VBC VSS steer_lsb
xll8 TL8 CK CKB GPL8 GNL8 VDD VDDA VLO VSS latch_drv_lsb
xsl8 L8 OUTP OUTN GPL8 GNL8 VBC VSS steer_lsb
xll9 TL9 CK CKB GPL9 GNL9 VDD VDDA VLO VSS latch_drv_lsb
xsl9 L9 OUTP OUTN GPL9 GNL9 VBC VSS steer_lsb
xll10 TL10 CK CKB GPL10 GNL10 VDD VDDA VLO VSS latch_drv_lsb
xsl10 L10 OUTP OUTN GPL10 GNL10 VBC VSS steer_lsb
xll11 TL11 CK CKB GPL11 GNL11 VDD VDDA VLO VSS latch_drv_lsb
xsl11 L11 OUTP OUTN GPL11 GNL11 VBC VSS steer_lsb
xll12 TL12 CK CKB GPL12 GNL12 VDD VDDA VLO VSS latch_drv_lsb
xsl12 L12 OUTP OUTN GPL12 GNL12 VBC VSS steer_lsb
xll13 TL13 CK CKB GPL13 GNL13 VDD VDDA VLO VSS latch_drv_lsb
xsl13 L13 OUTP OUTN GPL13 GNL13 VBC VSS steer_lsb
xll14 TL14 CK CKB GPL14 GNL14 VDD VDDA VLO VSS latch_drv_lsb
xsl14 L14 OUTP OUTN GPL14 GNL14 VBC VSS steer_lsb

* terminations
xterm OUTP OUTN VTERM VSS term

* estimated wire loads
* Drain links from the drawn array's right edge to the steering cells beside it: about
* 50 um of metal 2 at 0.2 fF/um each (estimate); the wiring inside the array is extracted.
cwd0 D0 VSS 10f
cwd1 D1 VSS 10f
cwd2 D2 VSS 10f
cwd3 D3 VSS 10f
cwd4 D4 VSS 10f
cwd5 D5 VSS 10f
cwd6 D6 VSS 10f
cwd7 D7 VSS 10f
cwd8 D8 VSS 10f
cwd9 D9 VSS 10f
cwd10 D10 VSS 10f
cwd11 D11 VSS 10f
cwd12 D12 VSS 10f
cwd13 D13 VSS 10f
cwd14 D14 VSS 10f
cwd15 D15 VSS 10f
cwl0 L0 VSS 10f
cwl1 L1 VSS 10f
cwl2 L2 VSS 10f
cwl3 L3 VSS 10f
cwl4 L4 VSS 10f
cwl5 L5 VSS 10f
cwl6 L6 VSS 10f
cwl7 L7 VSS 10f
cwl8 L8 VSS 10f
cwl9 L9 VSS 10f
cwl10 L10 VSS 10f
cwl11 L11 VSS 10f
cwl12 L12 VSS 10f
cwl13 L13 VSS 10f
cwl14 L14 VSS 10f
* The output rails run through the drawn steering cells; the link from the column's middle to
* the terminations is about 100 um of metal at 0.2 fF/um (estimate).
cwoutp OUTP VSS 20f
cwoutn OUTN VSS 20f
* The clock lines run through the drawn latches; the feed from clk_drv to the latch column's
* middle is about 50 um of metal at 0.2 fF/um (estimate).
cwck CK VSS 10f
cwckb CKB VSS 10f
* Switch gate lines, latch beside switch, about 20 um each (estimate).
cwgpm0 GPM0 VSS 5f
cwgnm0 GNM0 VSS 5f
cwgpm1 GPM1 VSS 5f
cwgnm1 GNM1 VSS 5f
cwgpm2 GPM2 VSS 5f
cwgnm2 GNM2 VSS 5f
cwgpm3 GPM3 VSS 5f
cwgnm3 GNM3 VSS 5f
cwgpm4 GPM4 VSS 5f
cwgnm4 GNM4 VSS 5f
cwgpm5 GPM5 VSS 5f
cwgnm5 GNM5 VSS 5f
cwgpm6 GPM6 VSS 5f
cwgnm6 GNM6 VSS 5f
cwgpm7 GPM7 VSS 5f
cwgnm7 GNM7 VSS 5f
cwgpm8 GPM8 VSS 5f
cwgnm8 GNM8 VSS 5f
cwgpm9 GPM9 VSS 5f
cwgnm9 GNM9 VSS 5f
cwgpm10 GPM10 VSS 5f
cwgnm10 GNM10 VSS 5f
cwgpm11 GPM11 VSS 5f
cwgnm11 GNM11 VSS 5f
cwgpm12 GPM12 VSS 5f
cwgnm12 GNM12 VSS 5f
cwgpm13 GPM13 VSS 5f
cwgnm13 GNM13 VSS 5f
cwgpm14 GPM14 VSS 5f
cwgnm14 GNM14 VSS 5f
.ends tansy_core
