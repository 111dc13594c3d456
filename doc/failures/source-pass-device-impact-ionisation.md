# Source compliance lost to impact ionisation in narrow pass devices

The first source_dc run at tt gave a compliance change of 0.96%, close to the 1% limit. The sense voltage of every branch moved by less than 0.1 mV over the output range, yet the output current at VH - 4.5 V was about 25 uA larger than the sum of the sense-resistor currents.

The cause is the sky130_fd_pr__pfet_g5v0d10v5 model bin for widths below 8 um at l=0.5. With 4.3 V across drain and source it gives an impact-ionisation current of 34% (w=2) and 41% (w=4) of the drain current, against 0.14% for w=8 and wider. That current flows from the well into the drain and bypasses the sense resistor, which the loop cannot correct.

The pass devices of bits 0 and 1 were changed to w=4 l=1 and w=8 l=1 (same W/L, 0.15% excess). The compliance change at tt fell to 0.37% (signed -0.37%).
