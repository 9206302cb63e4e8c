ramped steps, generates slew_rise_first.raw and slew_fall_first.raw for the slew post script tests
* rise first: rises at 20 V/us, falls at 10 V/us; fall first: falls at 12 V/us, rises at 16 V/us.
* The worst rise is 16 V/us, the worst fall 10 V/us, and the ratio furthest from 1 is 2.
Vrise out 0 pwl(0 0.45 0.505u 0.45 0.5175u 0.70 1.505u 0.70 1.530u 0.45 2.5u 0.45)
.control
set num_threads=1
tran 5n 2.5u
write slew_rise_first.raw v(out)
alter Vrise pwl = [ 0 0.70 0.505u 0.70 0.525833u 0.45 1.505u 0.45 1.520625u 0.70 2.5u 0.70 ]
tran 5n 2.5u
write slew_fall_first.raw v(out)
.endc
.end
