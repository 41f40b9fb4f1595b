{#
  The search driver shared by every bisection deck (constraint.sp.j2,
  pulse.sp.j2): it finds, inside ngspice, the smallest x that passes, where
  larger x is safer. The caller renders one run at x (`caller(first)`) and
  leaves `ok` (1: pass) in the transient's plot.

  1. x = hi (surely safe) must pass (first run: a deck may take its
     reference there, e.g. the setup's D->Q delay).
  2. guesses (optional): offsets near a predicted value, tried in order, each
     only while it lies strictly inside (lo, hi): a pass moves hi down to it,
     a fail moves lo up to it. A poor guess costs one run and still narrows.
  3. x = lo (surely unsafe) must fail, unless a guess already failed; where
     `lo_may_pass` (a pulse no narrower than its own ramps), a pass at lo is
     the result.
  4. halve [lo, hi] while it is wider than the resolution, at most
     `iterations` times (the count that takes the whole span to 1 ps).
  The result is hi: the smallest x seen to pass. `ok` lives in the
  transient's plot, so each run's plot is destroyed only after `ok` is used.
#}
{% macro search(b) %}
echo "BULTY_POINT {{ b.key }}"
{% for pin, c in b.loads.items() %}alter CLOAD_{{ pin }} {{ '%.6e' % c }}
{% endfor %}
let lo = {{ '%.6e' % b.lo }}
let hi = {{ '%.6e' % b.hi }}
let dref = 0
let lo_seen = 0
let runs = 0
let x = hi
{{ caller(True) }}
let runs = runs + 1
if ok eq 0
echo "BULTY {{ b.key }}_bracket_hi_fails 1"
end
destroy all
{% for g in b.guesses %}
let x = {{ '%.6e' % g }}
if x > lo
if x < hi
{{ caller(False) }}
let runs = runs + 1
if ok eq 1
let hi = x
else
let lo = x
let lo_seen = 1
end
destroy all
end
end
{% endfor %}
if lo_seen eq 0
let x = lo
{{ caller(False) }}
let runs = runs + 1
if ok eq 1
{% if b.get('lo_may_pass') %}
let hi = lo
{% else %}
echo "BULTY {{ b.key }}_bracket_lo_passes 1"
{% endif %}
end
destroy all
end
let n = 0
while n < {{ b.iterations }}
if hi - lo > {{ '%.6e' % b.resolution }}
let x = (lo + hi) / 2
{{ caller(False) }}
let runs = runs + 1
if ok eq 1
let hi = x
else
let lo = x
end
destroy all
end
let n = n + 1
end
echo "BULTY {{ b.key }} $&hi"
echo "BULTY {{ b.key }}_dref $&dref"
echo "BULTY {{ b.key }}_runs $&runs"
{% endmacro %}
