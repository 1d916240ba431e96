CLARE trip points of comparators 1 and 7 through atest in test mode
.include ../cells/clare_channel.sp
.include channel_fixture.inc
.param rtissue=47.5k vref_v=1.2 test_on=1 test_fall=1

* bias, supplies
iib ibias 0 1u
rib ibias 0 100meg
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 1
vdd_d vdd_d_src 0 {vdd_d}
rdd_d vdd_d_src vdd_d 1

* strobe 200 ns after the operating point, 50 ns high
vstrobe strobe_src 0 pwl(0 0 200n 0 201n {vdd_d} 251n {vdd_d} 252n 0)
rstrobe strobe_src strobe 1k

* outputs into the encoder's inputs, roughly
cd1 d1 0 5f
cd7 d7 0 5f

.csparam vdd_d_half = {vdd_d/2}
.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
setplot const
let tripped = 0
let levels = vector(2)
let levels[0] = 1.12
let levels[1] = 0.40
let trips = vector(2)
let failed = 0
let decided = 0
let k = 0
while k lt 2
  * comparator k trips when the bus falls below its tap: bisect atest over +-25.6 mV in 9 steps
  let low = levels[k] - 25.6m
  let high = levels[k] + 25.6m
  let step = 0
  while step lt 9
    let middle = (low + high) / 2
    alter vatest dc = $&middle
    if k eq 0
      save v(d1)
      tran 1n 300n
      meas tran decided find v(d1) at=290n > /dev/null
    else
      save v(d7)
      tran 1n 300n
      meas tran decided find v(d7) at=290n > /dev/null
    end
    let const.tripped = decided gt vdd_d_half
    destroy all
    if tripped
      let low = middle
    else
      let high = middle
    end
    let step = step + 1
  end
  if (high gt levels[k] + 25.5m) | (low lt levels[k] - 25.5m)
    echo "error: trip point outside +-25.6 mV of the tap"
    let failed = 1
  end
  let trips[k] = (low + high) / 2
  let k = k + 1
end
if failed eq 0
  let trip1_v = trips[0]
  let trip7_v = trips[1]
  echo "trip1_v = $&trip1_v"
  echo "trip7_v = $&trip7_v"
end
.endc
.end
