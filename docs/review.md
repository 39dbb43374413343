# Kaht review table

One row for each finding of the design review of the architecture plan (R1-R9), with the bench or row that
shows it and its state today. Rows named "locked" are the specification's (signoff/kaht.limits.toml); rows
named "own" are the project's (signoff/kaht.toml). All figures are from the schematic (no layout is drawn
yet); the run that made them is named in the last column.

| id | finding | bench and row that show it | state today | run |
|---|---|---|---|---|
| R1 | A differential-pair CMFB switches off at the full output | CMFB by resistive sensing in cells/kaht_amp.spice; `loop` bench pm_cm_deg at the full output (locked pm_cm); `whole` bench prints vocm_mv at every corner | STATE_R1 | RUN |
| R2 | Benches at a balanced operating point hide R1 | `gain`, `cmrr` (benches/emitter_rig.spice) and `loop` run at 10 x delta-VBE(T) and the emitters' common mode; gain prints vout_mv and vcm_in_mv, loop its operating point | STATE_R2 | RUN |
| R3 | One resistively loaded preamp stage can't give gain 20 with headroom | two stages in cells/kaht_cmp.spice; `cmp` bench preamp_gain and preamp_vout_cm_v at every corner (own rows preamp_gain, preamp_level) | STATE_R3 | RUN |
| R4 | Standard-device transmission gates are off at ss_cold | nfet_01v8_lvt switches with their bodies on the emitter side (cells/kaht_insw.spice); `insw` bench ron_max_ohm at every corner (own row switch_ron); locked gain row at ss_cold | STATE_R4 | RUN |
| R5 | A trim step from a resistor drop and a constant current follows the resistor's corner | replica-biased DAC (cells/kaht_dac.spice), iref modelled as bandgap over res_high_po (benches/iref.spice); `trim` bench step_mv at -40 and 125 C at every corner (own row trim_step); locked trim_range rows | STATE_R5 | RUN |
| R6 | The residual-offset budget left out DNL, noise and settling | locked offset_cal (8 samples at every corner); `dac` bench dnl_3132_lsb under mismatch (own row dac_dnl); noise estimate from .noise: not yet run | STATE_R6 | RUN |
| R7 | The gain budget was taken at nominal resistors and at a gm1 that 20 uA doesn't give | locked gain row, 20 samples at every corner; `amp` bench gm1_ms and loop_gain | STATE_R7 | RUN |
| R8 | Three settling cycles a bit are 4.5 tau at ss_hot | 4 cycles a bit in rtl/kaht_ctrl.sv; `whole` bench at ss_hot (locked function and offset_cal) | STATE_R8 | RUN |
| R9 | The input pair's headroom at ss_cold depends on the lvt bin and the body effect | pair's n-well on its common source (cells/kaht_amp.spice); `amp` bench tail_headroom_mv at every corner (own row tail_headroom) | STATE_R9 | RUN |
