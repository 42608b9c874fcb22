model_failed_measure: a measure that finds nothing, for the model's deck runner
vin top 0 pulse(0 1 1n 1n 1n 10n 20n)
r1 top 0 1k
.control
tran 0.1n 30n
meas tran t_up when v(top)=2 rise=1
echo "t_up_s = $&t_up"
.endc
.end
