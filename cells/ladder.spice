* ==============================================================================
* ladder.spice  Exponent threshold ladder, 20 equal poly units
* ==============================================================================
* Unit 3.1 kOhm on res_high_po (325 Ohm/sq body, about 220 Ohm of heads at
* W 1.41), so about 10 uA flows from VREFP to VREFN. Taps at 6, 8, 9, 11, 12
* and 14 units above VREFN.

.subckt ladder VREFP VREFN T2P T2N T4P T4N T8P T8N VSS

* ---- string --------------------------------------------------------------------

XR1   VREFN  n1     VSS sky130_fd_pr__res_high_po W=1.41 L=12.3
XR2   n1     n2     VSS sky130_fd_pr__res_high_po W=1.41 L=12.3
XR3   n2     n3     VSS sky130_fd_pr__res_high_po W=1.41 L=12.3
XR4   n3     n4     VSS sky130_fd_pr__res_high_po W=1.41 L=12.3
XR5   n4     n5     VSS sky130_fd_pr__res_high_po W=1.41 L=12.3
XR6   n5     T2N    VSS sky130_fd_pr__res_high_po W=1.41 L=12.3
XR7   T2N    n7     VSS sky130_fd_pr__res_high_po W=1.41 L=12.3
XR8   n7     T4N    VSS sky130_fd_pr__res_high_po W=1.41 L=12.3
XR9   T4N    T8N    VSS sky130_fd_pr__res_high_po W=1.41 L=12.3
XR10  T8N    n10    VSS sky130_fd_pr__res_high_po W=1.41 L=12.3
XR11  n10    T8P    VSS sky130_fd_pr__res_high_po W=1.41 L=12.3
XR12  T8P    T4P    VSS sky130_fd_pr__res_high_po W=1.41 L=12.3
XR13  T4P    n13    VSS sky130_fd_pr__res_high_po W=1.41 L=12.3
XR14  n13    T2P    VSS sky130_fd_pr__res_high_po W=1.41 L=12.3
XR15  T2P    n15    VSS sky130_fd_pr__res_high_po W=1.41 L=12.3
XR16  n15    n16    VSS sky130_fd_pr__res_high_po W=1.41 L=12.3
XR17  n16    n17    VSS sky130_fd_pr__res_high_po W=1.41 L=12.3
XR18  n17    n18    VSS sky130_fd_pr__res_high_po W=1.41 L=12.3
XR19  n18    n19    VSS sky130_fd_pr__res_high_po W=1.41 L=12.3
XR20  n19    VREFP  VSS sky130_fd_pr__res_high_po W=1.41 L=12.3

* ---- tap decoupling ------------------------------------------------------------

* 2 pF MIM a tap, the met3 plate on VSS. It holds the taps as the two
* comparators on each tap open their sampling switches. When track starts,
* their held capacitors return about 130 mV low and pull the tap down by
* some 40 mV, which the ladder restores with a 36 ns time constant, well
* inside the 0.9 us of track.
XC1  T2P    VSS    sky130_fd_pr__cap_mim_m3_1 W=32 L=32
XC2  T2N    VSS    sky130_fd_pr__cap_mim_m3_1 W=32 L=32
XC3  T4P    VSS    sky130_fd_pr__cap_mim_m3_1 W=32 L=32
XC4  T4N    VSS    sky130_fd_pr__cap_mim_m3_1 W=32 L=32
XC5  T8P    VSS    sky130_fd_pr__cap_mim_m3_1 W=32 L=32
XC6  T8N    VSS    sky130_fd_pr__cap_mim_m3_1 W=32 L=32

.ends ladder
