* ---------------------------------------------------------------------------
* hantrim_core.spice  Hantrim analog macro, all leaves
* ---------------------------------------------------------------------------
* The calibration logic sits outside, on VDDD. Decks include this file and
* connect the logic through bridges.

.subckt hantrim_core VDDA VSSA EN VREF DONE SUPOK CMP CAL RST_CMP
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

* ------------------------------------------------------------ core
XRES  VBG TAPP X TAPN Y Z VREF VSSA hantrim_res
XPNP  X Z VSSA hantrim_pnp

* ------------------------------------------------------------ op-amp
XAMP  VDDA VSSA TAIL D1 D2 INP INN TAPP TAPN VCM VCM VBG G1 G2 VBN VBC IDAC CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 FADE ENB hantrim_opamp

* ------------------------------------------------------------ support
XBIAS VDDA VSSA G2 VBG VBN VBC VCM IDAC EN ENB VBL hantrim_bias
XSTART VDDA VSSA G2 VBG EN DONE SUPOK VBL FADE hantrim_startup
XCMP  VDDA VSSA G1 VBN RST_CMP CAL CMP hantrim_cmp

.ends hantrim_core
