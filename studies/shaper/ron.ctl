.control
foreach level 0.25 0.5 0.75 1.0 1.25 1.5
alterparam v=$level
reset
op
let r = 1m / abs(i(vb))
echo ron_at_$level = $&r
end
.endc
.end
