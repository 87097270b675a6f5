* search.inc: rounding search of the held code. Finds the code whose v(top)
* lies nearest 1.000 V at the present temperature and supply, by operating
* points with the source vcode set to the code: a secant through codes 64 and
* 192 gives a first code, then single steps walk to the crossing of 1.000 V
* and the nearer code of the two around it is kept. Leaves the code in
* $found and its error v(top) - 1 V, in uV, in $found_uv. A DAC that moves
* the wrong way, a crossing outside 0 to 255 or a walk of more than 12 steps
* sets $searchok to 0, prints an Error line and ends ngspice with status 1. Every value that must outlive an operating point is
* kept in a variable, since each op makes a new plot; a condition reads a
* vector made from the variables just before it (ngspice substitutes {$name}
* in commands, not in the conditions of if and while).
.control
set searchok = 1
alter vcode dc = 64
op
let e = (v(top) - 1.0)*1e6
set ea = "$&e"
alter vcode dc = 192
op
let e = (v(top) - 1.0)*1e6
set eb = "$&e"
let slope = ({$eb} - {$ea})/128
if slope ge 0
  set searchok = 0
  let slope = -1
end
let c = floor(64 - {$ea}/slope + 0.5)
if c lt 0
  let c = 0
end
if c gt 255
  let c = 255
end
set sc = "$&c"
alter vcode dc = {$sc}
op
let e = (v(top) - 1.0)*1e6
set ec = "$&e"
set ep = {$ec}
set cp = {$sc}
set dir = -1
let up = {$ec}
if up gt 0
  set dir = 1
end
set steps = 0
set walking = 1
let going = 1
while going eq 1
  let cn = {$sc} + {$dir}
  let long = {$steps}
  if cn lt 0
    set searchok = 0
    set walking = 0
  end
  if cn gt 255
    set searchok = 0
    set walking = 0
  end
  if long ge 12
    set searchok = 0
    set walking = 0
  end
  let going = {$walking}
  if going eq 1
    set cp = {$sc}
    set ep = {$ec}
    set sc = "$&cn"
    alter vcode dc = {$sc}
    op
    let e = (v(top) - 1.0)*1e6
    set ec = "$&e"
    let t = {$steps} + 1
    set steps = "$&t"
    let cross = {$ec}*{$ep}
    if cross le 0
      set walking = 0
    end
  end
  let going = {$walking}
end
let better = abs({$ec}) - abs({$ep})
if better le 0
  set found = {$sc}
  set found_uv = {$ec}
else
  set found = {$cp}
  set found_uv = {$ep}
end
echo "search: code $found, error $found_uv uV, steps $steps, ok $searchok"
let good = {$searchok}
if good ne 1
  echo "Error: search.inc: the DAC moves the wrong way, or 1.000 V is not crossed within 0 to 255 and 12 steps"
  quit 1
end
.endc
