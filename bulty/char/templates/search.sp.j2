{#
  The search driver shared by every bisection deck (constraint.sp.j2,
  ff_constraint.sp.j2, pulse.sp.j2): it finds, inside ngspice, the smallest
  x that passes, where larger x is safer. The caller renders one run at x
  (`caller(first)`) and leaves `ok` (1: pass) in the transient's plot, and
  `okpf` too where the search tracks the pass-fail verdict of its runs.

  1. x = hi (surely safe) must pass (first run: a deck may take its
     reference there, e.g. the setup's D->Q delay). Skipped where hi is
     already known to pass (`known_pass`: a pass-fail search from the
     pushout result, which passes every looser criterion).
  2. guesses (optional): offsets `steps` either side of a centre (a
     predicted value, or `anchor - coff`: the previous search of the deck
     ended `coff` below its anchor, and neighbouring points sit alike), tried
     nearest first, each only while it lies strictly inside (lo, hi): a pass
     moves hi down to it, a fail moves lo up to it.
  3. x = lo (surely unsafe) must fail, unless a guess already failed or lo is
     a known fail (`known_fail`); where `lo_may_pass` (a pulse no narrower
     than its own ramps), a pass at lo is the result.
  4. halve [lo, hi] while it is wider than the resolution, at most
     `iterations` times (the count that takes the whole span to 1 ps).
  5. `verify_step` (optional; a criterion that may pass, fail and pass
     again): runs at `verify_step` intervals above the result, up to
     `verify_top`; where one fails, the halving starts again between that
     failure and the safe end (which passed), and the runs above the new
     result go on (at most `verify_rounds` failures, a count), so the result
     is the smallest x past which every x tried passes.
  Every variable a run updates is made before the first run (in the constant plot):
  one made after a transient would live in its plot and go with `destroy all`.
  The result is hi: the smallest x seen to pass with a fail within the
  resolution below it. `track_pf`: the runs' pass-fail verdicts bracket the
  pass-fail boundary (printed as _pf_hi, the smallest x seen to pass, and
  _pf_lo, the largest seen to fail). `ok` lives in the transient's plot, so
  each run's plot is destroyed only after `ok` is used.
#}
{% macro one_run(b, run, first) %}
{{ run(first) }}
let runs = runs + 1
{% if b.get('track_pf') %}
if okpf eq 1
if x < pfhi
let pfhi = x
end
else
if x > pflo
let pflo = x
end
end
{% endif %}
{% endmacro %}
{% macro halve(b, run) %}
let n = 0
while n < {{ b.iterations }}
if hi - lo > {{ '%.6e' % b.resolution }}
let x = (lo + hi) / 2
{{ one_run(b, run, False) }}
if ok eq 1
let hi = x
else
let lo = x
end
destroy all
end
let n = n + 1
end
{% endmacro %}
{% macro search(b) %}
{% set run = caller %}
echo "BULTY_POINT {{ b.key }}"
{% for pin, c in b.loads.items() %}alter CLOAD_{{ pin }} {{ '%.6e' % c }}
{% endfor %}
let lo = {{ '%.6e' % b.lo }}
let hi = {{ '%.6e' % b.hi }}
let dref = 0
let lo_seen = {{ 1 if b.get('known_fail') else 0 }}
let runs = 0
{% if b.get('track_pf') %}
let pfhi = {{ '%.6e' % b.hi }}
let pflo = {{ '%.6e' % b.lo }}
{% endif %}
{% if not b.get('known_pass') %}
let x = hi
{{ one_run(b, run, True) }}
if ok eq 0
echo "BULTY {{ b.key }}_bracket_hi_fails 1"
end
destroy all
{% endif %}
{% if b.get('steps') %}
{% if b.get('anchor') is not none %}
let c = {{ '%.6e' % b.anchor }} - coff
{% else %}
let c = {{ '%.6e' % b.centre }}
{% endif %}
{% for d in b.steps %}
{% for sgn in ('+', '-') %}
let x = c {{ sgn }} {{ '%.6e' % d }}
if x > lo
if x < hi
{{ one_run(b, run, False) }}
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
{% endfor %}
{% endif %}
if lo_seen eq 0
let x = lo
{{ one_run(b, run, False) }}
if ok eq 1
{% if b.get('lo_may_pass') %}
let hi = lo
{% else %}
echo "BULTY {{ b.key }}_bracket_lo_passes 1"
{% endif %}
end
destroy all
end
{{ halve(b, run) }}
{% if b.get('verify_step') %}
{# runs above the result at verify_step intervals up to verify_top; a failure there
   re-opens the search between it and the safe end, which passed #}
let vr = 0
let vok = 0
let vx = hi + {{ '%.6e' % b.verify_step }}
while vx < {{ '%.6e' % b.verify_top }}
let x = vx
{{ one_run(b, run, False) }}
let vok = ok
destroy all
if vok eq 1
let vx = vx + {{ '%.6e' % b.verify_step }}
else
let vr = vr + 1
if vr > {{ b.verify_rounds }}
echo "BULTY {{ b.key }}_verify_unsettled $&vx"
let vx = {{ '%.6e' % b.verify_top }}
else
let lo = x
let hi = {{ '%.6e' % b.hi }}
{{ halve(b, run) }}
let vx = hi + {{ '%.6e' % b.verify_step }}
end
end
end
echo "BULTY {{ b.key }}_verify_failures $&vr"
{% endif %}
{% if b.get('anchor') is not none %}
let coff = {{ '%.6e' % b.anchor }} - hi
{% endif %}
echo "BULTY {{ b.key }} $&hi"
echo "BULTY {{ b.key }}_dref $&dref"
echo "BULTY {{ b.key }}_runs $&runs"
{% if b.get('track_pf') %}
echo "BULTY {{ b.key }}_pf_hi $&pfhi"
echo "BULTY {{ b.key }}_pf_lo $&pflo"
{% endif %}
{% endmacro %}
