# det_ratio at ss_cold, attempt 3: sizings of the doubled output stage

Five sizings of the doubled output stage of attempt 2 were run, moving the widths of the last
mirror stage and the level source to lower the Vdsat at the top of det_out at ss_cold.

Run: the calib bench at ss_cold for each sizing, as recorded in the design notes of commit
09b0165.

Result: det_ratio 1.546 to 1.616 over the five sizings against at least 1.8. The best, 1.616,
came with a lower null level and was not kept.
