npn: collector current of the vertical NPN under a pump NMOS, per um2 of emitter, against forward bias

* n+ emitter at VSS, p-well base swept forward, deep n-well collector at vdd above the base
Vbase base 0 0
Vcollector collector base {vdd}
Xq collector base 0 0 sky130_fd_pr__npn_05v5_W1p00L1p00

.control
set num_threads=1
dc Vbase 0.2 0.56 0.002
let ic_a = -i(Vcollector)
foreach millivolts 300 382 400 450 487 509
  let bias = $millivolts / 1000
  meas dc ic_at find ic_a at=$&bias
  let ic_pa = 1e12 * ic_at
  echo "ic_pa_{$millivolts}mv = $&ic_pa"
end
.endc
.end
