{% extends "cell.sp.j2" %}
{# one transient per point: set loads and input waveforms, run, measure, print #}
{% block body %}
{% for p in points %}
echo "BULTY_POINT {{ p.key }}"
{% for pin, c in p.loads.items() %}alter CLOAD_{{ pin }} {{ '%.6e' % c }}
{% endfor %}
{% for pin, vec in p.pwl.items() %}alter @V{{ pin }}[pwl] = [ {{ vec }} ]
{% endfor %}
tran {{ p.get('step', step) }} {{ '%.6e' % p.tstop }} 0 {{ p.get('step', step) }}
{% for m in p.meas %}meas tran {{ m.name }} {{ m.spec }}
echo "BULTY {{ m.name }} $&{{ m.name }}"
{% endfor %}
destroy all
{% endfor %}
{% endblock %}
