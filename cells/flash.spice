* ==============================================================================
* flash.spice  Exponent flash: ladder and six flash_comp
* ==============================================================================
* Upper level: decks include it, signoff lists its leaves.

.subckt flash VDD VSS VINP VINN VREFP VREFN FCLK FLASH0 FLASH1 FLASH2 FLASH3 FLASH4
+ FLASH5

* ---- thresholds ----------------------------------------------------------------
XLAD  VREFP VREFN T2P T2N T4P T4N T8P T8N VSS ladder

* ---- positive side: VINP - VINN above the tap -----------------------------------
XC0   VDD VSS VINP VINN T8P T8N FCLK FLASH0 FN0 flash_comp
XC1   VDD VSS VINP VINN T4P T4N FCLK FLASH1 FN1 flash_comp
XC2   VDD VSS VINP VINN T2P T2N FCLK FLASH2 FN2 flash_comp

* ---- negative side: input pairs swapped -------------------------------------------
XC3   VDD VSS VINN VINP T8P T8N FCLK FLASH3 FN3 flash_comp
XC4   VDD VSS VINN VINP T4P T4N FCLK FLASH4 FN4 flash_comp
XC5   VDD VSS VINN VINP T2P T2N FCLK FLASH5 FN5 flash_comp

.ends flash
