# Kaht review table

One row for each finding of the design review of the architecture plan (R1-R9), with the bench or row that
shows it and its state today. Rows named "locked" are the specification's (signoff/kaht.limits.toml); rows
named "own" are the project's (signoff/kaht.toml). All figures are from the schematic (no layout is drawn
yet); the run that made them is named in the last column.

| id | finding | bench and row that show it | state today | run |
|---|---|---|---|---|
| R1 | A differential-pair CMFB switches off at the full output | CMFB by resistive sensing in cells/kaht_amp.spice; `loop` bench pm_cm_deg at the full output (locked pm_cm); `whole` bench prints vocm_mv at every corner | met on the schematic: pm_cm 77.4-78.7 deg at every corner and -40/27/125 C at the full output; output CM 800, 899, 813, 1005 mV at ss_cold, tt, ss_hot, ff_hot (vdd/2 = 810, 900, 810, 990) | `signoff run signoff/kaht.toml` in CI on a clean clone, 2026-12-25 12:32 UTC, commit 00f61bf |
| R2 | Benches at a balanced operating point hide R1 | `gain`, `cmrr` (benches/emitter_rig.spice) and `loop` run at 10 x delta-VBE(T) and the emitters' common mode; gain prints vout_mv and vcm_in_mv, loop its operating point | done: gain bench at vout 421-724 mV and the emitters' CM (713 mV at tt); loop bench prints vout_dm_mv and vocm_mv | `signoff run signoff/kaht.toml` in CI on a clean clone, 2026-12-25 12:32 UTC, commit 00f61bf |
| R3 | One resistively loaded preamp stage can't give gain 20 with headroom | two stages in cells/kaht_cmp.spice; `cmp` bench preamp_gain and preamp_vout_cm_v at every corner (own rows preamp_gain, preamp_level) | met on the schematic: preamp gain 36.0-67.0, output CM 1.30-1.64 V over the corners | `signoff run signoff/kaht.toml` in CI on a clean clone, 2026-12-25 12:32 UTC, commit 00f61bf |
| R4 | Standard-device transmission gates are off at ss_cold | nfet_01v8_lvt switches with their bodies on the emitter side (cells/kaht_insw.spice); `insw` bench ron_max_ohm at every corner (own row switch_ron); locked gain row at ss_cold | met on the schematic: Ron 156-387 Ohm (worst ss_cold); gain row met at ss_cold | `signoff run signoff/kaht.toml` in CI on a clean clone, 2026-12-25 12:32 UTC, commit 00f61bf |
| R5 | A trim step from a resistor drop and a constant current follows the resistor's corner | replica-biased DAC (cells/kaht_dac.spice), iref modelled as bandgap over res_high_po (benches/iref.spice); `trim` bench step_mv at -40 and 125 C at every corner (own row trim_step); locked trim_range rows | met on the schematic: step 0.344-0.387 mV at -40 and 125 C at every corner; reach 10.83-12.20 mV each way. Under mismatch the step spreads about 1.5% (1 sigma) with idac | `signoff run signoff/kaht.toml` in CI on a clean clone, 2026-12-25 12:32 UTC, commit 00f61bf |
| R6 | The residual-offset budget left out DNL, noise and settling | locked offset_cal (8 samples at every corner); `dac` bench dnl_3132_lsb under mismatch (own row dac_dnl); `noise` bench (estimate from .noise, printed, no row) | offset_cal met: 0.010-0.214 mV over 8 samples at each corner; DNL mean +/- 3 sigma -0.092..0.103 LSB (20 samples); comparator preamp noise 32-56 uV rms (estimate from .noise, cmp bench); the sensor's input-referred noise in calibration 44 uV rms at tt, 47 at ss_hot (3 sigma 0.13-0.14 mV, above the plan's 0.10; estimate from .noise, `noise` bench, `signoff sim`, 11:50 UTC); with it the residual budget is 0.19 (half step) + 0.04 (DNL) + 0.19 (comparator 3 sigma / 11 and noise, root-sum-square) = 0.42 mV of 0.5 | `signoff run signoff/kaht.toml` in CI on a clean clone, 2026-12-25 12:32 UTC, commit 00f61bf |
| R7 | The gain budget was taken at nominal resistors and at a gm1 that 20 uA doesn't give | locked gain row, 20 samples at every corner; `amp` bench gm1_ms and loop_gain | gain met: 9.907-9.968 over 20 samples at each corner (9.907 at ss_hot, close to 9.9); loop gain 229.9 at ss_hot after the CM strings went to 40 MOhm (design notes; own row loop_gain met, 229.9-343.9); gm1 0.34 mS at 125 C, below the plan's 0.45 (pending row gm1_hot) | `signoff run signoff/kaht.toml` in CI on a clean clone, 2026-12-25 12:32 UTC, commit 00f61bf |
| R8 | Three settling cycles a bit are 4.5 tau at ss_hot | 4 cycles a bit in rtl/kaht_ctrl.sv; `whole` bench at ss_hot (locked function and offset_cal) | met on the schematic: whole at ss_hot err 1.26%, offset 0.182 mV, 8 mismatch samples within 0.214 mV; the search trace plot is for the datasheet (not yet written) | `signoff run signoff/kaht.toml` in CI on a clean clone, 2026-12-25 12:32 UTC, commit 00f61bf |
| R9 | The input pair's headroom at ss_cold depends on the lvt bin and the body effect | pair's n-well on its common source (cells/kaht_amp.spice); `amp` bench tail_headroom_mv at every corner (own row tail_headroom) | met on the schematic: tail Vds - Vdsat 75 mV at ss_cold (row >= 50) | `signoff run signoff/kaht.toml` in CI on a clean clone, 2026-12-25 12:32 UTC, commit 00f61bf |
