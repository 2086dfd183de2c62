* ------------------------------------------------------------------------------------------
* search.inc  DC baseline search, as the search logic runs it
* ------------------------------------------------------------------------------------------
*
* Leaves the vector baseline (the first quiet code, b), the code sources at that code and ARM
* high, as the logic leaves them.
* Decks that include it run their own .control afterwards, after code.inc.

.control
* vectors made in an analysis plot vanish with the next analysis, so they live in const
setplot const
let supply = 0
let result = 0
let weight = 16
let step = 0
let trial = 0
let bit = 0
let level = 0
let baseline = 0
op
let supply = v(vdd)

* ARM is low while the logic searches and rises once it applies the code
alter varm = 0
while step < 5
  let trial = result + weight
  let bit = 0
  foreach source vc0 vc1 vc2 vc3 vc4 vc5
    let level = supply*(floor(trial/2^bit) - 2*floor(trial/2^(bit+1)))
    alter $source = $&level
    let bit = bit + 1
  end
  op
  if v(hit) > 0.5*supply
    let result = trial
  end
  let weight = weight / 2
  let step = step + 1
end
let baseline = result + 1
echo "baseline_code = $&baseline"
alter varm = $&supply
.endc
