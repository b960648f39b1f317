# Tail bias collapsed when G2 moved up

Every bias leg was a copy of one MP_OUT unit. In the wake bench at tt, G2 rose 0.12 V above its working point after the start-up overshoot. In weak inversion that cut the copies to about 3 % of their current, so the tail could no longer pull G1 down and the loop lost the core. VBN now has a floor of about 0.3 uA through 2 MOhm from VBG, and VBC one from VDDA through 2 MOhm that is opened in power-down.
