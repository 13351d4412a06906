"""ngspice noise records of the synthetic noise run, written into its folder by the tests"""

from pathlib import Path

# integrated noise over the band, one point
BAND = """Title: * synthetic noise run
Date: none
Plotname: Integrated Noise - V^2 or A^2
Flags: real
No. Variables: 20
No. Points: 1
Variables:
	0	onoise_total_r.xcore.xll14.xcsb.r1_thermal	voltage^2
	1	inoise_total	current^2
	2	inoise_total_n.xcore.xterm.xrp.nr1_body thermal noise	current^2
	3	onoise_total	voltage^2
	4	onoise_total_n.xcore.xterm.xrp.nr1_body thermal noise	voltage^2
	5	onoise_total_n.xcore.xterm.xrn.nr1_body thermal noise	voltage^2
	6	onoise_total_n.xcore.xterm.xrp.nr1	voltage^2
	7	onoise_total_n.xcore.xterm.xrn.nr1	voltage^2
	8	onoise_total_n.xcore.xarray.x5.nsg13_hv_nmos	voltage^2
	9	onoise_total_n.xcore.xarray.x5.nsg13_hv_nmos_idid	voltage^2
	10	onoise_total_n.xcore.xsm3.xmc.nsg13_hv_nmos_idid	voltage^2
	11	onoise_total_n.xcore.xsl2.xmp.nsg13_hv_nmos_idid	voltage^2
	12	onoise_total_n.xcore.xsm2.xmn.nsg13_hv_nmos_flicker	voltage^2
	13	onoise_total_n.xcore.xsm2.xmn.nsg13_hv_nmos_flicker	voltage^2
	14	onoise_total_n.xcore.xlm4.xmup.nsg13_hv_pmos_idid	voltage^2
	15	onoise_total_n.xcore.xclk.xmln1.nsg13_hv_nmos_idid	voltage^2
	16	onoise_total_n.xcore.xbias.xr1.nr1_body thermal noise	voltage^2
	17	onoise_total_ribias	voltage^2
	18	onoise_total_ribias_1overf	voltage^2
	19	onoise_total_ribias_thermal	voltage^2
Values:
 0	2.480000000000000e-12
	1.000000000000000e-12
	5.000000000000000e-13
	2.480000000000000e-10
	7.440000000000001e-11
	7.440000000000001e-11
	9.920000000000001e-10
	9.920000000000001e-10
	9.920000000000001e-10
	6.200000000000001e-11
	1.240000000000000e-11
	4.960000000000001e-12
	2.480000000000000e-12
	2.480000000000000e-12
	4.960000000000001e-12
	2.480000000000000e-12
	3.720000000000000e-12
	9.920000000000001e-10
	0.000000000000000e+00
	1.240000000000000e-12
"""

# noise densities at the read frequencies
POINTS = """Title: * synthetic noise run
Date: none
Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz
Flags: real
No. Variables: 20
No. Points: 3
Variables:
	0	frequency	frequency grid=3
	1	inoise_spectrum	current^2-density
	2	onoise_n.xcore.xterm.xrp.nr1_body thermal noise	voltage^2-density
	3	onoise_n.xcore.xterm.xrn.nr1_body thermal noise	voltage^2-density
	4	onoise_n.xcore.xterm.xrp.nr1	voltage^2-density
	5	onoise_n.xcore.xterm.xrn.nr1	voltage^2-density
	6	onoise_n.xcore.xarray.x5.nsg13_hv_nmos	voltage^2-density
	7	onoise_n.xcore.xarray.x5.nsg13_hv_nmos_idid	voltage^2-density
	8	onoise_n.xcore.xsm3.xmc.nsg13_hv_nmos_idid	voltage^2-density
	9	onoise_n.xcore.xsl2.xmp.nsg13_hv_nmos_idid	voltage^2-density
	10	onoise_n.xcore.xsm2.xmn.nsg13_hv_nmos_flicker	voltage^2-density
	11	onoise_n.xcore.xsm2.xmn.nsg13_hv_nmos_flicker	voltage^2-density
	12	onoise_n.xcore.xlm4.xmup.nsg13_hv_pmos_idid	voltage^2-density
	13	onoise_r.xcore.xll14.xcsb.r1_thermal	voltage^2-density
	14	onoise_n.xcore.xclk.xmln1.nsg13_hv_nmos_idid	voltage^2-density
	15	onoise_n.xcore.xbias.xr1.nr1_body thermal noise	voltage^2-density
	16	onoise_ribias	voltage^2-density
	17	onoise_ribias_1overf	voltage^2-density
	18	onoise_ribias_thermal	voltage^2-density
	19	onoise_spectrum	voltage^2-density
Values:
 0	1.000000000000000e+06
	1.000000000000000e-25
	6.000000000000000e-19
	6.000000000000000e-19
	8.000000000000001e-18
	8.000000000000001e-18
	8.000000000000001e-18
	5.000000000000000e-19
	1.000000000000000e-19
	4.000000000000000e-20
	2.000000000000000e-20
	2.000000000000000e-20
	4.000000000000000e-20
	2.000000000000000e-20
	2.000000000000000e-20
	3.000000000000000e-20
	8.000000000000001e-18
	0.000000000000000e+00
	1.000000000000000e-20
	2.000000000000000e-18
 1	1.000000000000000e+07
	1.000000000000000e-25
	6.000000000000000e-19
	6.000000000000000e-19
	8.000000000000001e-18
	8.000000000000001e-18
	8.000000000000001e-18
	5.000000000000000e-19
	1.000000000000000e-19
	4.000000000000000e-20
	2.000000000000000e-20
	2.000000000000000e-20
	4.000000000000000e-20
	2.000000000000000e-20
	2.000000000000000e-20
	3.000000000000000e-20
	8.000000000000001e-18
	0.000000000000000e+00
	1.000000000000000e-20
	2.000000000000000e-18
 2	1.000000000000000e+08
	1.000000000000000e-25
	6.000000000000000e-19
	6.000000000000000e-19
	8.000000000000001e-18
	8.000000000000001e-18
	8.000000000000001e-18
	5.000000000000000e-19
	1.000000000000000e-19
	4.000000000000000e-20
	2.000000000000000e-20
	2.000000000000000e-20
	4.000000000000000e-20
	2.000000000000000e-20
	2.000000000000000e-20
	3.000000000000000e-20
	8.000000000000001e-18
	0.000000000000000e+00
	1.000000000000000e-20
	2.000000000000000e-18
"""


def write(folder):
    """Write band.raw and points.raw into a copy of the noise_run case."""
    folder = Path(folder)
    (folder / "band.raw").write_text(BAND)
    (folder / "points.raw").write_text(POINTS)
