* padrate electromigration event {{ vector }} of {{ cell }} at {{ corner.name }}, {{ temp }} C
{% for line in models %}{{ line }}
{% endfor %}.include {{ netlist }}
.temp {{ temp }}

* supplies, each from its own source, so that each pin's current is the current of its source
vvdd vdd 0 {{ corner.vdd }}
vvss vss 0 0
viovdd iovdd 0 {{ corner.iovdd }}
viovss iovss 0 0

* input ramp and side inputs, set for each point; each input's current is its source's
vin {{ related }} 0 pwl(0 0 1n 0 1.1n {{ input_swing }})
{% for name in sides %}vside_{{ name }} {{ name }} 0 0
{% endfor %}
* cell and its load; the output pin's current is the load capacitor's own, saved as @cload[i], with no source in
* series, which would change the circuit's matrix and stalls the input stage's runs
xdut {{ ports | join(' ') }} {{ cell }}
cload {{ pin }} 0 1p
{% if hold %}
* weak pull that holds the released pad at its starting rail, opened before the enable edge so that no current
* of its own flows through the event
shold {{ pin }} holdrail holdgate 0 holdswitch
vhold holdrail 0 0
vholdgate holdgate 0 pwl(0 1 {{ hold_open }} 1 {{ hold_open * 1.5 }} 0)
.model holdswitch sw vt=0.5 vh=0.1 ron={{ hold }} roff=1e15
{% endif %}
.save v({{ pin }}) {% for name in watched %}v({{ name }}) {% endfor %}@cload[i] {% for name in sources %}i({{ name }}) {% endfor %}
.end
