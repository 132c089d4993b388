# F master compressed by the hold at ff

At ff the release run of the divider bench (build/runs/div-div-ssff, schematic) gave first edges 2 input periods early for five releases that fell in the high phase of the input, and 18.6 periods early after the hold that was taken while out was low. In that hold f1 stayed low throughout. The F master was forced by an 8-fin pull-down from fmasterb to vss, which held fmasterb at 0.25 V. The hold pair drains into fmasterb, so it ran out of headroom, the tail current went through the track pair and the reference device into fmaster, and both master outputs sat near 0.38 and 0.26 V. From those levels the slave's track pair could not overturn its hold pair. The earlier failure during bias settling had the same cause.

rst is now a third OR input of the F master, 24 fins like x, with its source on the track node. It steers the track current at the normal CML levels, and the hold pair regenerates the full swing. A scratch rerun of the same ff release run then gave first-edge errors between -0.80 and +0.13 input periods.
