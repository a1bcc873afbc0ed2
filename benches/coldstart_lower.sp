esscoldstart whole circuit with LOWTH tied to the hold: hand-off from 100 mV below the lower threshold
Vtie vhold lowth 0
.include coldstart.inc
