# Full scale against IBIAS

Runs of 2026-12-24: `make full-scale-sweep`, the convert deck at tt with no
mismatch, transistors with the extracted array and switching core and the schematic bias.
The full scale is the differential current at code 255 less that at code 0 over two, and
the level error the worst settled level's distance from the end-point line.

| IBIAS (uA) | full scale (mA) | 255/16 x IBIAS (mA) | error (%) | worst level error (LSB) |
|---|---|---|---|---|
| 125.5 | 2.0036 | 2.0002 | +0.173 | 0.0255 |
| 150 | 2.3939 | 2.3906 | +0.139 | 0.0206 |
| 175 | 2.7924 | 2.7891 | +0.118 | 0.0196 |
| 200 | 3.1907 | 3.1875 | +0.099 | 0.0147 |
| 225 | 3.5890 | 3.5859 | +0.086 | 0.0129 |
| 251 | 4.0033 | 4.0003 | +0.075 | 0.0116 |
