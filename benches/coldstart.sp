esscoldstart whole circuit: hand-off from 100 mV below the threshold
.include coldstart.inc
