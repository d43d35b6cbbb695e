gadmix tails alone, outer-to-centre tail ratio
* The references take the bias cell's currents at tt from ideal sources, the outer tail
* bases sit on their reference (linear range) and the tail collectors are held where
* the triplet's emitters hold them.
.param centre_reference=0.40m outer_reference=1.02m

vcc vcc 0 {vdd}
irc vcc rc {centre_reference}
iro vcc ro {outer_reference}
vrob ro rob 0

xdut ec ea eb rc ro rob 0 tails

vec vhold ec 0
vea vhold ea 0
veb vhold eb 0
vhold vhold 0 0.72

.control
op
let ratio_a = i(vea) / i(vec)
let ratio_b = i(veb) / i(vec)
* the figure is the outer tail farther from the design's 1.12
let tail_ratio = ratio_a
if abs(ratio_b - 1.12) > abs(ratio_a - 1.12)
  let tail_ratio = ratio_b
end
let centre_ma = i(vec) * 1000
print centre_ma ratio_a ratio_b tail_ratio
.endc
