* A fixed_code of 0 to 31 skips the search and runs the deck at that code.
.param fixed_code=-1
.csparam fixed_code={fixed_code}

.control
if fixed_code lt 0
.include search_steps.spice
else
  let trim_fixed = fixed_code
  set trim_code="$&trim_fixed"
  set trim_found=1
end

* FINAL CODE
alterparam code=$trim_code
reset
echo "trim_code = $trim_code"
echo "trim_found = $trim_found"

.endc
