* each filter node driven in turn with the other held, at vmid's level
vdrive_top c1top 0 dc 0.85 ac 0
vdrive_ctrl vctrl 0 dc 0.85 ac 0
xfilter vctrl 0 c1top loop_filter
