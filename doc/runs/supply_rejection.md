# Supply rejection

Rejection from each supply pin to the differential output (OUTN - OUTP), 20 log10 of the
supply's AC amplitude over the output's, from `.ac` on the core at a static code
(`benches/supply_rejection.sp`): transistors with the extracted array and switching core, one
fixed-seed mismatch draw of the resistors (sample 1: the terminations' rppd mismatch;
the MOS are nominal, because with their mismatch the latch nodesets did not hold).
The latches are held at the code by nodesets and checked at their levels before the
figures are read. It is an estimate: a clocked DAC's supply ripple also mixes with the
code, which `.ac` does not see.

Run on 2026-12-24 with `make supply-rejection SUPPLY_CORNERS="tt ss_hot"`.

## VDDA

| code | frequency | tt (dB) | ss_hot (dB) |
|---|---|---|---|
| 0 | 1 kHz | 79.2 | 78.1 |
| 0 | 1 MHz | 44.0 | 43.4 |
| 0 | 10 MHz | 36.8 | 37.6 |
| 0 | 100 MHz | 35.9 | 33.8 |
| 128 | 1 kHz | 126.6 | 125.1 |
| 128 | 1 MHz | 90.5 | 89.9 |
| 128 | 10 MHz | 81.9 | 82.2 |
| 128 | 100 MHz | 72.1 | 73.4 |
| 255 | 1 kHz | 79.2 | 78.1 |
| 255 | 1 MHz | 44.0 | 43.4 |
| 255 | 10 MHz | 36.8 | 37.6 |
| 255 | 100 MHz | 34.9 | 32.9 |

## VDD

| code | frequency | tt (dB) | ss_hot (dB) |
|---|---|---|---|
| 0 | 1 kHz | 170.3 | 142.7 |
| 0 | 1 MHz | 114.2 | 105.8 |
| 0 | 10 MHz | 106.4 | 99.1 |
| 0 | 100 MHz | 106.4 | 99.7 |
| 128 | 1 kHz | 217.8 | 190.4 |
| 128 | 1 MHz | 161.6 | 153.2 |
| 128 | 10 MHz | 153.4 | 146.0 |
| 128 | 100 MHz | 142.9 | 136.1 |
| 255 | 1 kHz | 170.3 | 142.7 |
| 255 | 1 MHz | 114.2 | 105.8 |
| 255 | 10 MHz | 106.4 | 99.1 |
| 255 | 100 MHz | 106.3 | 99.7 |

At codes 0 and 255 every source sits on one side, so a change of the full-scale current reaches
the differential output in full: the VDDA ripple that the bias passes to VBN sets those figures.
At code 128 the two sides carry nearly equal currents and the ripple cancels.

Not run: the MOS mismatch, whose draw left the latches off their code at the operating point.
