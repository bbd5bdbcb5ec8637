# Logic flow set-up

The logic goes through the stock OpenROAD flow by flow/logic_flow.sh (`make logic-flow`), and its own OpenSTA
sessions time the routed result at one corner each. Three failures were met on the way, and the run time
is given last.

## 1 Floorplan too small

The first die, 85 um square, stopped global placement with GPL-0301 at 102 % utilisation. The logic
synthesises to 4,420 um2, two thirds of it in its 112 registers (87 dfrtp, 25 dfstp), and repair adds port and
hold buffers. The die is now 90 um square (0.0081 mm2) with a core of 84.6 by 84.3 um at a placement density
of 0.75, slightly over the 0.008 mm2 that the architecture's area budget (section 6) gives the logic.

## 2 Delay cells as port buffers

buffer_ports put the delay cell sky130_fd_sc_hd__clkdlybuf4s15_1 on every port. BUFFER_PORTS_ARGS now names
buf_2, which repair then sizes up.

## 3 Falling-edge output delays lost

The SDC first gave each output its -max delay on both clock edges and then its -min delays, and the -min
delay on the rising edge without -add_delay replaced the falling-edge -max delay. Rising-edge registers were
then timed against the next rising edge only, a full period. The falling-edge delays are now given last, each
with -add_delay.

## 4 Run time

One run takes 6.7 to 7.9 CPU-minutes on one thread (four runs), of which synthesis, placement and clock
tree synthesis take about 40 s. Pin access runs twice, in global routing and again in detailed routing, at
about 110 s each for 605 pins, and detailed routing takes 1.5 to 2 minutes more. A first run that still had two violations after
five passes spent a further 3.8 minutes on stubborn tiles. The detailed router is held to 10 iterations, so a
run that does not converge ends with its violations counted.
