# Design failures

Each failure met while building tansy-steer, with its cause and the fix that went in.

## Circuits

| symptom | cause | fix |
|---|---|---|
| Bias dead: VBN at 0 V and the IBIAS pin at 2.5 kV in the block bench | IBIAS and VBC were separate ports with nothing between them inside bias | a 0.5 kohm rppd from IBIAS to VBC |
| VLO rose 150 mV with 64 mV ripple under 0.3 mA of gate charge | the follower ran at low gm/ID and its 51 kohm gate node was pulled up through its own C_GS | follower at gm/ID 16 with 251 uA, 2 pF on its gate, 48 pF on VLO; the rise under load is still 49 to 68 mV (open, below) |
| DREF floor missed at ss_hot with rppd -10 % (-66 mV margin) | the window between the DREF floor and the cascode V_DS floor was barely wider than +-10 % of IR | cascode 48 to 80 um, switch 10 to 12 um, R1 3.18 kohm |
| VLO overshot VDDA (3.34 V) at start-up and reversed the steering | the VLO drop scales with the bias current, which ramps with VBN, while the follower's gate started high | the follower's gate is pulled to VSS while the DAC is disabled, so VLO starts low |

| CK came 810 ps after CLK at tt and rose 1.9 ns after the CLK rise | every clock edge waited for the level shifter's weak pull-up, then a long inverter chain | both lines taken from the shifter's NMOS-driven node, pull-up 1.5 um against 24 um pull-downs, two and three stages: 486 ps fall, 944 ps rise |
| The clock never toggled | a skew-correcting pair sat on a node driven only through a pass gate by the weak shifter | correctors only between inverter-driven nodes |
| Switch gates crossed at 63 % of the swing, rise 177 ps | one pre-driver drove a pull-up and the other output's pull-down, which fought | separate pre-drivers, the pull-down slow to turn on: 95 %, 97 ps |
| MSB against LSB driver skew 125 to 190 ps | at the 0.3 um minimum width the LSB stages were relatively strong and lightly loaded | fixed pre-drivers with dummy gate loads and a longer L on the LSB output stage: 24 ps at tt; still 27 ps at ff_cold and 30 ps at VDD 1.08 V against VDDA 3.6 V (open) |
| Latch setup measured only on the favourable data edge | setup is worse on the level shifter's slow PMOS edge (396 against 289 ps at ss_hot) | setup and hold probed with both data directions |

## Open

| symptom | cause | next step |
|---|---|---|
| VLO rises 49 to 68 mV from idle to full activity (block bench, 1.2 pC a period) | the follower's V_SG grows with its current | the latches' measured charge is 15 fC an MSB edge, about 0.23 pC a period at 0 to 255: rerun the settle bench's `vlo_ripple_mv` at every corner before resizing |
| Bias start-up 529 ns at ss_hot in the block bench, above the plan's 500 ns (row 1 us) | VBN drives about 42 pF of unit gates | the whole-DAC startup bench reads 444 ns at ss_hot; keep watching |
| LSB switch gates cross at 73 % at ss_hot (target 80 %) | the stretched-L LSB output stage was tuned at tt | retune the LSB trims at ss_hot |
| CLK fall to switch crossing 1.38 ns at ss_hot | level shifter and two to three stages at VDDA 3.0 V, hot | settling is timed from the CLK fall: the stretch row at ss_hot shows the cost |
| latch_drv was tuned for a 10 um MSB switch and a 0.625 um LSB switch; the cells have 12 um and 0.75 um | the current path moved its switch sizes for headroom | retune `scale`, the LSB trims and the dummy gate loads for the final switch sizes |

## Layout

| symptom | cause | fix |
|---|---|---|
| Drain nets of the array carried 216 or 322 fF, with 117 fF between neighbouring drains | the four MSB tracks of a row channel sat in adjacent slots at minimum spacing across the whole width | tracks spread to slots 1, 5, 9 and 13: 131 to 168 fF on every D net with the VBN mesh |
| The placement command stopped with an AttributeError | `design/src_array.py` and `layout/src_array.py` share a module name, and the wrong one was imported | the layout script is loaded by its path |
| The first ground-drop figure, 0.104 mV, was too low | the VSS bars were taken as ideal ground | the bars' sheet resistance is included and VSS is fed only at the middle of each bar: 0.20 mV |

## Logic and benches

| symptom | cause | fix |
|---|---|---|
| Logic outputs stuck at 0 with only "Unable to open input file" in the log | ngspice lowercases the path in a d_cosim `sim_args`, so Icarus could not open the build | the build is reached through a lowercase link in the run folder; the measurements fail on that log line and on "mismatched XSPICE" |
| The SFDR command's logic did not load | `$ROOT` is replaced only in decks that signoff runs, not in files a command includes | the command replaces `$ROOT` itself and links the logic's build into its folder |
| Control-language `>` in `let` and `if` wrote stray files | `>` redirects output in ngspice's control language | `gt`, `lt`, `ne`, `ge` |
| Vectors lost after `reset` or `linearize` | each analysis or `linearize` makes a new plot | values kept in `set` variables, defined after `linearize` |
| Q2 order search flat at one cost | scored on the MSB codes alone, where the LSB row's own error sets the worst code for every order | the cost is taken over every code, with an RMS tie-break at the MSB codes |
| The first whole-DAC convert run (426 ns) timed out after 20 minutes | the XSPICE bridges cut `trtol` from 7 to 1, `.tran 10p` made 10 ps the largest step, and `reltol=1e-4` tightened the rest | `set xtrtol=7` in every deck, a 50 ps step and largest step, KLU, default `reltol`: 426 ns in 9.8 minutes at tt |
| Post scripts read "outside the record" at the last hold | the stop time computed from the period lands a fraction of a ps past the last simulated point | window ends within 0.1 ps of the record's ends are taken as its ends; the SFDR window starts at the nominal switching instant |
| A post script with `v(...)` arguments failed with a shell syntax error | signoff runs `post` through bash, which reads the parentheses | the arguments are quoted |
| A 44 ns latch bench took 10.5 minutes | a 2 ps `tran` step forced a 2 ps largest step | `tran 10p`: 26 ns in 1 min 47 s at tt |
| Crossing read 104 % at ss_hot | the settled-level windows included the transitions | windows placed relative to the CLK falls |
| A bisection of latch setup and hold would have taken hours at the cold corners | each run needs a slow operating point | four probes a run in a five-way section search: 4 runs a corner |
| signoff stopped with "File name too long" | it names each run folder after its `--at` values | values in whole picoseconds |
| The operating point of a mismatch sample failed with KLU (dnl at tt, first whole run) | a singular matrix at a switch's internal node, which KLU does not recover from | `rshunt=1e12` on every node let that sample converge, but other samples still failed (next row) |
| Half the mismatch samples stopped in the operating point with KLU, even with `rshunt=1e12` (singular matrix at internal nodes of PSP devices and of the rppd resistors) | the direct Newton iteration never converges on the whole DAC from its zero guess, and KLU, which has no absolute pivot tolerance, reads tiny pivots during gmin stepping as a singular matrix; SPARSE got through by gmin stepping, 2 to 3 times slower | the operating point comes from ngspice's transient op (`optran 0 0 0 1n 300n 0`) in every whole-DAC deck: all 8 samples of the four corners converged with KLU and no `rshunt`, VBN within 10 nV of the SPARSE result |
| A PMOS clamp on the IBIAS pin, tried as the cure for the above, moved VBC by 150 mV | its drain-to-well junction was forward biased while the pin sat below VDDA | the clamp was dropped: the pin's excursions were not the cause |
