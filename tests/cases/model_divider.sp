model_divider: a divider with a known middle, for the model's deck runner
vin top 0 1.2
r1 top mid 1k
r2 mid 0 2k
.control
op
let v_mid = v(mid)
echo "v_mid_v = $&v_mid"
.endc
.end
