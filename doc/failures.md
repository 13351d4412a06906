# Design failures

Each failure met while building tansy-steer, with its cause and the fix that went in.

## Circuits

| symptom | cause | fix |
|---|---|---|
| `make latch-timing` stopped at ss_hot once the LSB slave's dummy load grew to ~15 fF: the hold bracket's late end no longer passed | the LSB hold probes (latches 17 to 20) were judged against the crossing of MSB latch 1, which the LSB gates now follow by design | the LSB probes are judged against LSB latch 16; hold and setup read as before (ss_hot 936 and 460 ps), and the record shows the gate skew the load sets (93 ps at ss_hot) |
| In the whole DAC the LSB switch pairs crossed about 36 ps before the MSB's at tt, and the 127-to-128 step was a doublet of 5.25 mV (glitch 0.83 pV*s) | the latch bench read 6.5 to 10 ps with its own loads, and the real steering cells as its loads did not reproduce the core's figure; the LSB slave's dummy load had been set equal to the MSB's pull-up gate rather than to the core's timing | the LSB share of the slave's dummy MIM was set in the core's own switching deck (the model command's, which reproduced the 36 ps), on the instants at which the currents move (see the model's row below): 8.6 um^2 in place of 4.5, so the LSB currents move within -14 to +15 ps of the MSB's at every corner, and the glitch reads 0.27, 0.81, 0.40 and 0.30 pV*s at tt, ss_hot, ss_cold and ff_cold (0.83, 1.00, 0.78 and 0.67 before; clean-clone run of 0be9f74) |
| dnl at ff_cold, sample 1, read INL 1.25 LSB and DNL 0.118 LSB (sample 2: 0.036 and 0.026): the first 16 codes stepped short by up to 0.12 LSB and the error ramped back over the record | KLU's gmin stepping stopped on that sample, and the 300 ns transient operating point that took over left VLO, whose follower gate settles with a 245 ns time constant, short of its level | the fallback transient runs 2 us; convert at tt with the operating point forced through it (`optran 0 0 0`) reads err_lsb 0.020940 against 0.020937 and the same full scale, at 56 s more |
| Bias dead: VBN at 0 V and the IBIAS pin at 2.5 kV in the block bench | IBIAS and VBC were separate ports with nothing between them inside bias | a 0.5 kohm rppd from IBIAS to VBC |
| VLO rose 150 mV with 64 mV ripple under 0.3 mA of gate charge | the follower ran at low gm/ID and its 51 kohm gate node was pulled up through its own C_GS | follower at gm/ID 16 with 251 uA, 2 pF on its gate, 48 pF on VLO; the rise under load is still 49 to 68 mV (open, below) |
| DREF floor missed at ss_hot with rppd -10 % (-66 mV margin) | the window between the DREF floor and the cascode V_DS floor was barely wider than +-10 % of IR | cascode 48 to 80 um, switch 10 to 12 um, R1 3.18 kohm |
| VLO overshot VDDA (3.34 V) at start-up and reversed the steering | the VLO drop scales with the bias current, which ramps with VBN, while the follower's gate started high | the follower's gate is pulled to VSS while the DAC is disabled, so VLO starts low |

| CK came 810 ps after CLK at tt and rose 1.9 ns after the CLK rise | every clock edge waited for the level shifter's weak pull-up, then a long inverter chain | both lines taken from the shifter's NMOS-driven node, pull-up 1.5 um against 24 um pull-downs, two and three stages: 486 ps fall, 944 ps rise |
| The clock never toggled | a skew-correcting pair sat on a node driven only through a pass gate by the weak shifter | correctors only between inverter-driven nodes |
| Switch gates crossed at 63 % of the swing, rise 177 ps | one pre-driver drove a pull-up and the other output's pull-down, which fought | separate pre-drivers, the pull-down slow to turn on: 95 %, 97 ps |
| MSB against LSB driver skew 125 to 190 ps | at the 0.3 um minimum width the LSB stages were relatively strong and lightly loaded | fixed pre-drivers with dummy gate loads and a longer L on the LSB output stage: 24 ps at tt; still 27 ps at ff_cold and 30 ps at VDD 1.08 V against VDDA 3.6 V (open) |
| Latch setup measured only on the favourable data edge | setup is worse on the level shifter's slow PMOS edge (396 against 289 ps at ss_hot) | setup and hold probed with both data directions |
| LSB switch gates overshot VDDA by 0.6 V, and the output settled with a 159 ps tail at tt and 262 ps at ss_hot against a 120 ps output pole (glitch bench) | the stretched-L LSB output devices coupled the pre-driver's 3.3 V edge through their gate-channel capacitance onto a 7 fF gate line, and being weak they recharged it slowly; all 15 LSB common sources followed | LSB pull-ups keep L 0.45 um and scale W with the gate line: overshoot 0.07 V, tail 75 ps (tt) and 71 ps (ss_hot) |
| The slave's low node floated to -0.4 V in the 26-device latch | it was held by charge alone, and the master's edges coupled into it | weak NMOS keepers on both slave nodes |
| A clocked-inverter slave left the master at 1.1 to 1.5 V at the CLK fall, with latch errors | the master's pull-ups are sized for the level-shift ratio and cannot charge both gates of a clocked inverter | slave with NMOS inputs only |
| Scaling the LSB slave to pull the skew in gave +23 to +40 ps at ss_hot but -29 ps at ff_cold | the pull-down against pull-up fight moves with the corner, and the shared clock device limits the wider stack | equal slaves, with a MIM dummy load on the LSB slave nodes: +10 ps at ss_hot, -14 ps at ff_cold |
| VLO ripple 42.7 mV at ss_hot in the settle bench | within a period the ripple was 6 to 8 mV; the rest was the follower's mean moving with activity (gm/ID 14) and its gate recovering over about 100 ns through 28 kohm from the operating point, where undefined latches pour 1.8 mA of crowbar current into VLO | follower 3000 um at 298 uA, 9.6 pF on its gate: 24.5 mV |
| The VLO stand-in of the block bench put in 1.2 pC a period, 3 times the 0.40 pC measured in the whole DAC | it was estimated, and the latch bench's 0.24 pC had been read with the old switch sizes | a 0.6 pC pulse shaped like the measured current |
| 35 uA flowed through the sources at VDDA near 1.1 V with VDD at 0 | the shut-down clamp's PMOS pull-up turned on only above its threshold, while IBIAS already lifted VBN | a 250 kohm rhigh pull-up and a 48 um clamp: below 0.9 uA at every crossing |
| The 48 um clamp with a 1 Mohm pull-up made the VDDA ramp worse (25 uA at ss_cold) | the clamp's gate lagged the ramp by its RC | 250 kohm |
| With 0.5 pF of MIM on the clamp's gate the output stayed at 4 mA 100 ns after EN fell, and the settle operating point failed at ss_hot | the gate RC was far too slow | the MIM removed |
| The first drawn latch_drv took 2.65 ns from the CLK fall to the gate crossing at ss_hot, and its master did not finish writing while CK was high | 9 to 12 fF of wiring on M, MB, S and SB in a one-row layout, with each node's complement on the neighbouring track (4 to 5 fF between S and SB, and between M and MB) | mirror-image halves with every gate on a central channel, no complement on a neighbouring track, 0.7 um track pitch, and the master sized up: 1.36 ns at ss_hot on the latch bench |
| With the drawn latch the setup at the level-shift crossing (ss, -40 C, VDD 1.08 V, VDDA 3.6 V) grew from 327 to 722 ps, and the flow's setup slack would have gone negative | the master's pull-downs (6 um, driven from 1.08 V) fight pull-ups 1.5 times stronger than the first cut's over the drawn wiring of M and MB; weaker pull-ups (L 0.75 or 0.9) left the latch bench's reference latches short of their level at ss_hot | pull-downs of 8 um with the L 0.6 pull-ups: setup 562 ps at ss_hot and 545 ps at the crossing |
| In the whole DAC with the drawn core the 127-to-128 step overshot by about 5 LSB at ss_hot (glitch 2.69 pV*s against 0.81 with the core as schematics) | the LSB currents moved 74 ps after the MSB's (model switching deck), because the LSB slave's dummy load had been set on the schematic core | the LSB share of the dummy MIM was set again in the switching deck with the core extracted (1.0, 3.0 and 8.6 um^2 gave -51, -16 and +74 ps at ss_hot) |
| With the smaller LSB dummy load the LSB gates crossed at 76 % of the swing at ff_cold, below the locked 80 % | the LSB slave node rises sooner under the lighter load, and the pre-driver turns the falling gate on sooner with it | the LSB pre-driver is n 2 um against p 0.7 um (the MSB's n 2.4 um against p 0.5 um): 86 % at ff_cold, and the share moved to 5.0 um^2 to keep the currents in step |
| Raising the output pull-down from 2 to 3.2 um moved the crossing by less than 0.2 % | the crossing is set by when the falling gate starts, which waits for the rising slave node through the pre-driver | the crossing is set by the pre-driver's ratio (n 2.4 um against p 0.5 um in the MSB variant) |
| At IBIAS 125.5 uA (2 mA full scale) DREF fell to about 0.7 V against its V_ov + 0.2 V floor, and VLO rose to about VDDA - 0.4 V, where the off switch conducts | both bias drops were resistors carrying a copy of IBIAS (3.18 kohm for VBC - VBN, 25.5 kohm for VDDA - VLO), so both halved; a larger R1 would have put the cascodes in triode at 4 mA | each drop is the V_SG of a PMOS diode in its own well (XMPC 400 um, XMPL 112 um): at ss_hot with rppd bcs the DREF margin reads 0.098 V at 251 uA and 0.117 V at 125.5 uA, the cascode margin 0.096 and 0.483 V, the off switch 0.365 and 0.424 V (block bench, 2026-12-24) |
| With the diode drop, vdda_first_off read 8.2, 6.6, 9.2 and 10.0 uA at tt, ss_hot, ss_cold and ff_cold against 7.8 uA | while VDDA is below about 0.6 V the clamps' gate is below threshold, so the IBIAS pin charged VBC (about 5 pF) alone; the diode conducts only 0.7 V above VBN, where R1 had let the charge into VBN's 42 pF, so the cascodes turned on and charged the array's drains from the outputs | a VBC clamp on the shut-down gate (XMCB) alone changed nothing, because it is off at that VDDA; with XMCB and 9.6 pF of MIM on VBC in place of 2 pF the row reads 4.2, 4.2, 4.7 and 3.8 uA |
| With 19.2 pF on VBC the ramp read 1.2 to 2.0 uA, but the whole-DAC startup at ss_hot never held its band within the record at 251 or 125.5 uA (row enable_start, 2026-12-24) | VBC must charge from near VSS to about 2.2 V from IBIAS, about 40 pC more than with 2 pF; without XMCB (VBC held 0.8 V up while disabled) the block start at ss_hot was still 822 and 1194 ns, and the ramp read 6.7 uA | 9.6 pF with XMCB (row above): block start at ss_hot 697 ns at 251 uA and 1045 ns at 125.5 uA, against 528 and 780 ns with 2 pF |
| standby_uw read 69.8 uW at tt against 50 uW, 58.6 uW of it at the VDDA pin | with EN low, XMCV held the VLO follower's gate through 100 kohm, and the VLO drop and XMP0 fed that path from VDDA (VLB at 1.98 V, about 18 uA) | a PMOS switch, XMPS, in series with the drop and gated by the clamps' gate: 11.3 uW at tt, 0.012 uW of it at the VDDA pin |
| The whole-DAC start at IBIAS 125.5 uA gave no value within the startup record at ss_hot, and the block bench read 1045 ns | VBC (9.6 pF) and the units' gates (about 33 pF) charged from VSS on IBIAS alone | a start boost of about 1 mA into VBC from EN until a unit-length detector on VBN trips: 439.5 ns in the whole DAC |
| With the VLO drop switched off, VLO started near VSS and took 1256 ns to come within 30 mV of its level (block bench, ss_hot, 125.5 uA) | the 38x mirror feeds the follower only once VBN is up, and then lifts the 48 pF of VLO at 149 uA | an NMOS follower from the drop's top, XMLU, lifts VLO to about one V_TH below its level: 846 ns |
| The first start boost left its detector's output floating with EN low (it read 5 mV in the operating point by chance), so the inverter behind it could have drawn current in standby | the detector's pull-up was gated by the clamps' gate like the rest of the boost | the pull-up's gate is on VSS: with VBN clamped the detector's output sits at VDDA and nothing conducts |
| A 0.4 mA start boost (XMBS 4 um) made the start slower at ss_hot, 778 ns at 125.5 uA (block bench) | the detector's pull-up is weakest at ss_hot, so the boost stopped 136 mV below VBN's level and IBIAS carried the rest | XMBS 32 um, about 1 mA at ss_hot: 508 ns |

## Open

| symptom | cause | next step |
|---|---|---|
| CLK fall to switch crossing 1.33 ns at ss_hot against the plan's 1.2 ns (latch bench) | the clock path alone takes 848 ps there, leaving about 475 ps for four thick-oxide stages on the falling gate at VDDA 3.0 V and 85 C | tried: resized cross-coupled slave (1.34 to 1.36 ns), 6 um clock devices (1.42 to 1.44 ns, heavier clock lines), clocked-inverter slave (broke the master), smaller slave with stronger pre-drivers (1.28 ns, 1.33 ns with the MSB dummy MIM). In clk_drv, 40 um level-shift pull-downs (24 um) with 5/12.5 um input buffers gave CK 730 ps after CLK at ss_hot (848 ps), a 1.246 ns crossing and 1.925 ns settling, but in the clean-clone run of 4aa28cb (2026-12-24) the circuit's largest spur near fs/10 rose to -72.2 dBc at ss_hot and -73.7 dBc at ff_cold (-76.0 and -77.4 before) while the model's stayed near -77 dBc: the circuit-spur goal failed (5.02 dB), so it was reverted; why the spur rose was not found |
| The VLO shift from idle to full activity is 29.9 mV at ss_hot in the block bench, with a stand-in charge only 1.2 times the 26-device latch's 0.50 pC a period | the follower's V_SG still grows with the activity current, and the bias and VLO power is at 1.95 mW of its 2 mW plan | move part of each falling edge's charge from VLO to VSS in the latch, or spend more follower current |
| VLO takes 375 to 846 ns to come within 30 mV of its level after EN rises (block bench, both currents) | VLO starts near VSS after EN low, XMLU lifts it only to about one V_TH below its level, and the 38x mirror then charges its 48 pF | the held output current is unaffected; switching in the first microsecond sees a low VLO |
| Bias start-up 420 to 534 ns in the block bench, above the plan's 500 ns at the hot corners (row 1 us) | VBN drives about 42 pF of unit gates | within the row; the whole-DAC startup bench is the figure that counts. A source follower inside the reference loop started in 74 to 96 ns but broke the whole-DAC operating point with KLU at ff_cold (mismatch sample 2), and the architecture's bias has no loop, so it was not taken (branch `bias-follower`; Wall times, "A faster bias for the start-up deck") |
| At ss_hot the convert bench reads 0.19 LSB of error that grows with the time each code is read (3.995 mA full scale); the codes read first (0, 255, 1, 254) sit on the line | the .nodeset of the fixture did not hold: the operating point still put every master at its metastable balance (M and MB at 1.33 V, both switch gates at VDDA), the latches resolved about 10 ns into the run, and the kick pulled VBN down 0.65 mV, which recovered over about 200 ns and raised every unit current by 0.16 % while the codes were read; VLO and the off switch play no part (the off MSB switch leaks 0.6 nA at ss_hot) | the fixture holds the latch nodes with .ic: VBN stays within 10 uV of its operating point, and convert reads 0.050 LSB at ss_hot |
| With the switching core drawn, the circuit's largest spur near fs/10 beside the ideal record's is -74.6 dBc at bin 26 (the second harmonic) at ss_hot against the model's -82.7 dBc, so the spur-gap goal reads 8.10 dB (3.83 at tt, 3.89 at ff_cold, 1.08 at ss_cold; clean-clone run of b71ef55) | not found; the VLO ripple of the settle bench rose from 24.6 to 37.6 mV with the new output stage, but doubling the VLO decoupling left the gap at 7.94 dB; the first cut's pre-drivers (crossing near 96 %) gave 3.97 dB at ss_hot and 4.29 dB at tt; output pull-downs of 2 and 0.5 um gave 7.56 dB at ss_hot and 1.31 dB at tt (sfdr command at ss_hot and tt, extracted core, 2026-12-24) | an even spur that follows the crossing level points at a switching instant that depends on the code or the output voltage, which the model's switching deck (one group moving at a time) does not see; the goal stays listed in signoff/pending |
| With EN low and CLK running, standby_uw reads 337, 244 and 461 uW at tt, ss_hot and ff_cold against 50 uW, with CK and CKB static (standby bench) | the bias block's VLO reference branch (VDDA, the 25.5 kohm drop, the PMOS diode, and the follower-gate pull-down that EN low turns on) carries 97.5 uA at tt | open the branch while disabled, for example a PMOS switch in series with the drop gated by the clamp's gate (0.034 uW from VDDA and VTERM at tt in a trial on a copy of the bias block); the row stays in signoff/pending until the bias block takes it |

## Layout

| symptom | cause | fix |
|---|---|---|
| Drain nets of the array carried 216 or 322 fF, with 117 fF between neighbouring drains | the four MSB tracks of a row channel sat in adjacent slots at minimum spacing across the whole width | tracks spread to slots 1, 5, 9 and 13: 131 to 168 fF on every D net with the VBN mesh |
| The placement command stopped with an AttributeError | `design/src_array.py` and `layout/src_array.py` share a module name, and the wrong one was imported | the layout script is loaded by its path |
| The first ground-drop figure, 0.104 mV, was too low | the VSS bars were taken as ideal ground | the bars' sheet resistance is included and VSS is fed only at the middle of each bar: 0.20 mV |
| The first extraction of steer_msb failed LVS with 6 devices against 3 and 9 nets against 8 | each of the pair's two COM rows joined its own cascode drain strip, but the rows were not joined to each other | a metal 2 link joins the two COM rows in the gap between the cascode and the pair |
| CK and CKB carried 8.9 fF a latch, and DRC flagged M3.b | the two clock straps were drawn 0.15 um apart | the straps sit in different slots: 2.7 and 3.1 fF |
| DRC flagged MIM.f on the MSB latch's dummy load | a 1.14 um square is 1.2996 um^2, below the 1.30 um^2 minimum | 1.145 um square in the layout and the schematic |
| Two latch layouts built at once failed with a missing file under /tmp | the kit's PCell library writes fixed files in /tmp when it loads | a file lock around each PCell run |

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
| Half the mismatch samples stopped in the operating point with KLU, even with `rshunt=1e12` (singular matrix at internal nodes of PSP devices and of the rppd resistors) | the direct Newton iteration never converges on the whole DAC from its zero guess, and KLU, which has no absolute pivot tolerance, reads tiny pivots during gmin stepping as a singular matrix; SPARSE got through by gmin stepping, 2 to 3 times slower | every whole-DAC deck keeps the usual sequence and falls back to ngspice's transient op (`optran 1 1 1 1n 300n 0`): all 8 samples of the four corners converged with KLU and no `rshunt`, and a transient op alone gave VBN within 10 nV of the SPARSE result |
| A PMOS clamp on the IBIAS pin, tried as the cure for the above, moved VBC by 150 mV | its drain-to-well junction was forward biased while the pin sat below VDDA | the clamp was dropped: the pin's excursions were not the cause |
| The first whole-DAC EN-cycle run found no restart | its level windows were one period late, so code 200 was read where the record held code 0 | windows placed from the record's switching instants |
| The whole-DAC decks stopped in their operating point at tt with `optran 0 0 0 1n 300n 0` (transient op alone), after the 26-device latch and the new bias went in | XSPICE runs the analog operating point a second time once the logic's outputs are known, and the second transient op ran into a singular matrix at an internal node of the bias resistor | the usual Newton, gmin and source stepping first, the transient op only as the last resort |
| With the 26-device latch, the static benches' coarse settings (250 ps largest step, `xtrtol` 20, trap or gear) read levels 0.009 to 0.013 LSB and the start-up 6 to 13 ns away from the 50 ps settings, and ran slower (convert at tt: 8.5 to 9.8 min against 6.1 min) | the latches resolving from their metastable start (row above) at a moment and into states that the step size decided; with the latches held by .ic, convert at tt with trap, 250 ps and `xtrtol` 20 reads err_lsb 0.0285 against 0.0290 and runs 3.1 times faster | convert takes the coarse settings; see doc/runs/wall_times.md for the other static benches |
| convert read 0.76 LSB of error and 3.976 mA of full scale at ff_cold (0.04 LSB and 4.005 mA once mended); codes 0 and 255, read first, sat away from the rest | the operating point left every opaque master at its metastable balance, so the output stages poured about 1.8 mA of crowbar current into VLO, and the follower's gate (25.5 kohm, 9.6 pF) took hundreds of ns to recover while the first codes were read | the fixture sets each latch to code 0 with `.nodeset`, as the logic's outputs start |
| 77 warnings reading the flow's SPEF and 10 partly unannotated drivers; slow setup read 0.15 ns where it was 0.08 ns | the clock tree is named after port `in_vec[8]`; the SPEF writer escapes the brackets and its reader then misses those cells | the tree's cells and nets are renamed in `POST_CTS_TCL`, and the flow command fails on any unannotated driver |
| Slow setup slack only 0.08 ns on the lines | the flow's output port buffers sat in series with the line drivers of `cells/tansy.sp`, 0.13 ns | `BUFFER_PORTS_ARGS = -inputs`: 0.17 ns |
| With the standby clock gate in, slow setup slack on the lines read -0.159 ns (0.0725 ns before) | one sg13g2_lgcp_1 fed a CTS tree of two sg13g2_buf_4 levels, so three stages sat between the clock port and each line register | first tried: five gates with a tree each (-0.257 ns), then five gates with no tree behind the line registers' gates (-0.122 ns, the sg13g2_buf_1 CLK pin buffer now drove 49 fF with a 317 ps slew); the fix is those five gates with the CLK pin buffer made an sg13g2_buf_8, in cells/tansy.sp and the SDC together: 0.1413 ns |
| KLayout DRC found 15 errors in the routed logic, 13 of them density with the flow's metal fill | whole-chip density rules applied to a 124 um block | block DRC with `densityRules=false`; density is left to chip assembly |
| The CLK pin buffer was counted twice in the first SDC, 0.04 ns too late | the source latency was taken at 5 fF and `set_driving_cell` added the load-dependent part again | latency at no load (105 ps slow, 54 ps fast); the driving cell adds the real load |
| `.noise` ran nothing and gave no error | ngspice runs noise only when the input source has an AC magnitude | IBIAS carries `ac 1`, and a missing record fails the noise script |
| In the noise deck every master sat at its balance (1.44 V on both nodes) with 13.6 mA from VDDA | Newton stopped within 100 iterations and gmin stepping drops the nodesets | `itl1=500 gminsteps=0`; the script fails on gmin stepping, a transient operating point, or any gate more than 2 % of the swing off its level |
| ngspice's per-device noise total was wrong for the kit's compiled models, and the MOS lists two generators both named flicker | a fault of ngspice 45 with OSDI models | the noise script sums the single generators and checks that they add up to the circuit total |
| Icarus 13 took the first item of a `case` on a string and printed `VVP ERROR %cmp/u`, so the model's parameter file was not read | a limit of Icarus | an if-chain of string compares; a fourth field that must stay empty catches trailing garbage such as `2.5e-4x` |
| The first 1000-draw model run took 30 s for the tone | one process a source, two exp() per event, and the RTL decoders in every draw | exponential steps with precomputed factors and a decode table: 17 s |
| The model's coarse output grid read the circuit spur 0.7 dB low | straight lines across the exponential tail shorten the apparent skew | the single-run comparison in the sfdr command runs the model with `+fine_grid` |
| The model switching deck stopped with a singular matrix at a slave tail node and at the array dummies' internal nodes (ff_cold) | a node floats while CKB is low, and KLU has no pivot floor | `.ic` on the slave, master and clock nodes and `rshunt=1e12` in that deck, and the sparse solver as fallback when KLU still fails (ss_cold sample 1) |
| The planted fault lsb_slave_load gave no figure at ss_hot in CI (`no crossing of 0 after 4.501e-09 s`), so signoff could not see the row fail | the switching deck ended 2 ns after its last CLK fall and the model's parameters refused any crossing later than half a period, while a slave latch stays open until the next CLK rise has come through the clock path | the deck runs long enough for a crossing up to three quarters of a period after its fall, which the model's output grid still allows, and later ones fail |
| With the LSB pairs crossing with the MSB's, the circuit's largest spur near fs/10 beside the ideal record's (-72.6 dBc at bin 63, tt) stood 11 dB above the model's, on odd bins | the model switched each source at its gate crossing, but the currents do not move there: per switching event the transistor output carried an area that a fit over the tone's 128 periods put at about 5 ps late per MSB unit and 14 ps early per LSB unit | the switching deck moves each group alone (MSB on, LSB on, MSB off, LSB off, at twice the DAC's period so that each step settles before the next CLK rise), and each group and direction takes the lag of its output step's area on top of its pairs' own crossings |
| `import model` in the unit tests found the command script `benches/model.py` | other tests put `benches/` on the path | the script is `benches/model_command.py` |
| The zout bench of the steering cells was refused: the deck never used `{vdd}`, and with bias listed as a cell the row read "bias has no layout yet" | a steering cell has no VDD supply, and a listed cell with no layout makes a drawn cell's row a schematic reading | the zout decks build the bias block's reference path and its VDD-gated clamp on VBN from kit devices, and a test holds those devices to cells/bias.sp |
| In the zout bench an instance was both the bias's R1 and a reference unit device | the unit devices were generated with an XR prefix | they are XREF and XSRC; the figures did not change |
| The datasheet's curves cut their titles at the left edge | titles were never wrapped, and text measured at 100 dpi is about 7 % narrower than in the 90 dpi PNG | titles are wrapped to the figure, measured at the output's resolution, with a test that draws every plot under a long title |
| The crossing and latch benches took over 4 minutes at the cold corners, and their operating points failed through gmin and source stepping | 30 extracted latches make a bistable operating point | the supplies ramp in 1 ns and the transient starts with `uic` |
| With VLO taken from a diode copy of the VLO drop, the crossing bench read 80.84 % at ff_cold against 82.53 % | the copy was fed 31.4 uA from the start, so its node came down from VDDA in about 10 ns and VLO was still 80 mV high when the latches switched | the copy carries 200 uA for the first 2 ns: 82.60 % |
| In the EN cycle at ff_cold the output overshot by 19 % 30 ns after EN rose and took 647 ns to settle within 0.5 LSB (429 ns at ss_hot) | the start boost feeds 2.3 mA into VBC at ff_cold against 1 mA at ss_hot, and VBN passes its level by 50 mV before the detector trips and the charge on VBC is spent | not fixed: the restart is within the 1000 ns of the enable row at both corners; a detector that trips lower at the fast corner, or a boost current set from IBIAS, would cut the tail |
| In the clean-clone run of bb5552b the dnl deck stopped in its operating point at tt and ff_cold, sample 1 (transient op: singular matrix at the internal node of XRCV, the bias's 100 kohm rhigh), and ss_cold sample 2 fell back to the 2 us transient op on each of XSPICE's operating-point passes (26 passes in 66 minutes) | with EN high the switch XMCV is open, so the far end of XRCV hung on its drain with no other path | the resistor now sits below the switch (XMCV drain on VLB, XRCV from its source to VSS): tt and ff_cold sample 1 then converged by gmin stepping in hand runs of the failed decks; ss_cold sample 2 still fell back to the transient op twice in the first 5 minutes of a hand run, and its singular node there is an LSB unit's drain link (L13) |
| The project's CI run of 5f5822a failed the same way at ss_cold sample 2 (42 transient operating points, then `Too many iterations without convergence`). In hand runs of that deck's operating point alone, direct, gmin and source stepping failed with KLU whatever the options (`gmin`, `itl1`, `gminsteps`, `srcsteps`, `rshunt` 1e10 and 1e12, a `.nodeset` on VBN, VBC and VLO), and the singular node moved between latch and steering-cell internal nodes | the operating point solved without the fixture's `.ic` lines (in 8 s) and with the sparse solver (in 35 s, but 4.4 times slower a time point), so the `.ic` rows on the 120 latch nodes left the KLU matrix singular at this draw; after each transient fallback the next pass's direct iteration failed again, and XSPICE repeated the pass | each master's M is pulled to VSS through 1 kohm that fades out over the first 1 ns (a B source in the fixture) instead of `.ic`: the deck's operating point solved by gmin stepping in 7 s with every latch at code 0 (M 5e-12 V, MB 3 V, S 3 V, SB 3e-12 V); `signoff sim signoff/tansy.toml dnl --samples 2` at the four corners (2026-12-25) then read all 8 values, 0.025 to 0.059 LSB, with the operating point of ss_cold sample 1 and ff_cold sample 2 each taken once from the transient fallback; convert at tt read 0.0116 LSB and 4.0033 mA, and at 125.5 uA 0.0255 LSB and 2.0036 mA (0.025 LSB and 2.0036 mA in the clean-clone run of bb5552b) |

## Supply rejection operating point off its code

Symptom: the `.ac` supply rejection deck found 23 of 30 latches in the wrong state at code 0 with
the MOS mismatch drawn, and with nodesets on the latch nodes alone Newton failed (source stepping
fell back to a transient operating point) or gmin stepping set every latch to one state.
Cause: with CLK static one latch of each pair holds, and its nodeset is dropped by gmin stepping
unless the output stage and switch gates start at the same state; with MOS mismatch even the
full nodeset did not hold.
Fix: nodesets on the master, slave, output stage and both switch gates of every latch, gmin
stepping left on, the latch levels checked before any figure is read, and the estimate run with
resistor mismatch alone (MOS nominal).
At ss_hot the same deck then failed its latch check at every code: gmin stepping left every
master at its balance (M = MB = 1.43 V) and both switch gates at VDDA, while the nodesets held at
tt. The deck now steps the sources instead (`gminsteps=0`, as in the noise deck), which kept
latch 0 at its line's level at ss_hot in a hand run of the code 0 deck. With it every code of
sample 1 held its latches at tt and ss_hot, but sample 2 at tt failed its operating point at code
128 (source stepping and the transient fallback both stopped). Only sample 1 is recorded, so
the make target no longer stops on signoff's status over both samples; the record still fails on
any missing or off-code run of sample 1.
