rppd thermal noise against 4kT/R
* the termination's own rppd, fed a small current so that flicker noise stays far below thermal

* A current source adds no noise and sets no load, so v(b) is the resistor's own noise.
IS 0 b dc 10u ac 1
XR b 0 0 rppd w=20u l=3.58u b=0

.control
set wr_singlescale
set wr_vecnames
set sqrnoise

* resistance from the operating point
op
wrdata op.txt v(b)

* density at three frequencies
noise v(b) is dec 1 1meg 100meg
setplot noise1
wrdata spectrum.txt onoise_spectrum
.endc
.end
