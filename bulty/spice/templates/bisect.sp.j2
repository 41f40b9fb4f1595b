{% extends "cell.sp.j2" %}
{#
  Bisection, inside ngspice, of one time offset x (setup or hold) between the
  constrained pin's edge and the related pin's edge: x = hi must pass, x = lo
  must fail; halve [lo, hi] a fixed number of times (down to 1 ps). The
  constrained pin's ramp starts at t0 = base - sign*x, so larger x is safer.
  criterion "pass_fail": Q ends on the captured (setup) or held (hold) side.
  criterion "pushout":  setup: also D->Q delay <= (1 + pct) * delay at x = hi;
                        hold:  also Q never leaves its held rail by more than pct*VDD.
#}
{% block body %}
{% for b in bisections %}
echo "BULTY_POINT {{ b.key }}"
{% for pin, c in b.loads.items() %}alter CLOAD_{{ pin }} {{ '%.6e' % c }}
{% endfor %}
{% for pin, vec in b.fixed_pwl.items() %}alter @V{{ pin }}[pwl] = [ {{ vec }} ]
{% endfor %}
let lo = {{ '%.6e' % b.lo }}
let hi = {{ '%.6e' % b.hi }}
let dref = 0
{% for stage in ['hi', 'lo', 'bisect'] %}
{% if stage == 'bisect' %}
let n = 0
while n < {{ b.iterations }}
let x = (lo + hi) / 2
{% else %}
let x = {{ stage }}
{% endif %}
let t0 = {{ '%.6e' % b.base }} - ({{ b.sign }}) * x
let t1 = t0 + {{ '%.6e' % b.ramp }}
alter @V{{ b.pin }}[pwl] = [ 0 {{ b.v0 }} $&t0 {{ b.v0 }} $&t1 {{ b.v1 }} ]
tran {{ step }} {{ '%.6e' % b.tstop }} 0 {{ step }}
let ok = 0
meas tran qend find v({{ b.out }}) at={{ '%.6e' % b.t_check }}
if qend {{ b.end_op }} {{ '%.6e' % b.end_level }}
let ok = 1
end
{% if b.criterion == 'pushout' and b.kind == 'setup' %}
if ok eq 1
meas tran dq trig v({{ b.pin }}) val={{ '%.6e' % b.in_th }} {{ b.in_dir }}=1 targ v({{ b.out }}) val={{ '%.6e' % b.out_th }} {{ b.out_dir }}=1
{% if stage == 'hi' %}
let dref = dq
{% endif %}
if dq > {{ 1 + b.pct }} * dref
let ok = 0
end
end
{% elif b.criterion == 'pushout' and b.kind == 'hold' %}
meas tran qext {{ b.ext }} v({{ b.out }}) from=0 to={{ '%.6e' % b.t_check }}
if qext {{ b.ext_bad_op }} {{ '%.6e' % b.ext_level }}
let ok = 0
end
{% endif %}
{% if stage == 'hi' %}
if ok eq 0
echo "BULTY {{ b.key }}_bracket_hi_fails 1"
end
{% elif stage == 'lo' %}
if ok eq 1
echo "BULTY {{ b.key }}_bracket_lo_passes 1"
end
{% else %}
if ok eq 1
let hi = x
else
let lo = x
end
let n = n + 1
{% endif %}
destroy all
{% if stage == 'bisect' %}
end
{% endif %}
{% endfor %}
echo "BULTY {{ b.key }} $&hi"
echo "BULTY {{ b.key }}_dref $&dref"
{% endfor %}
{% endblock %}
