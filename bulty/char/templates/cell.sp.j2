* {{ title }}
* written by bulty; one ngspice thread, every point of this task inside one process
{{ models }}
.temp {{ temperature }}
{{ subckt }}
.options {{ sim_options }}{{ options }}
VVPWR VPWR 0 {{ vdd }}
VVPB VPB 0 {{ vdd }}
VVGND VGND 0 0
VVNB VNB 0 0
{% for pin, v in sources.items() %}V{{ pin }} {{ pin }} 0 pwl(0 {{ v }} 1 {{ v }})
{% endfor %}
XDUT {{ ports | join(' ') }} {{ cell }}
{% for pin in outputs %}CLOAD_{{ pin }} {{ pin }} 0 1e-15
{% endfor %}
.control
set num_threads=1
{% block body %}{% endblock %}
.endc
.end
