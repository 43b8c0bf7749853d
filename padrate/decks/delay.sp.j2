* padrate delay {{ cell }} {{ related }} to {{ pin }} at {{ corner.name }}
{% for line in models %}{{ line }}
{% endfor %}.include {{ netlist }}
.temp {{ corner.temp }}

* supplies, each from its own source
vvdd vdd 0 {{ corner.vdd }}
vvss vss 0 0
viovdd iovdd 0 {{ corner.iovdd }}
viovss iovss 0 0

* input ramp and side inputs, set for each point
vin {{ related }} 0 pwl(0 0 1n 0 1.1n {{ input_swing }})
{% for name in sides %}vside_{{ name }} {{ name }} 0 0
{% endfor %}
* cell and load
xdut {{ ports | join(' ') }} {{ cell }}
cload {{ pin }} 0 1p
{% if hold %}
* weak pull that holds the released pad at its starting rail until the driver is enabled
rhold {{ pin }} holdrail {{ hold }}
vhold holdrail 0 0
{% endif %}
.save v({{ related }}) v({{ pin }})
.end
