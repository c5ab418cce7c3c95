resistor divider with a known threshold at rb = 10k
.param rb=1k
v1 top 0 1.8
rt top out 10k
rb out 0 {rb}
.control
set num_threads=1
op
let vout = v(out)
echo "vout = $&vout"
echo "bisect run complete"
.endc
.end
