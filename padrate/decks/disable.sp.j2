* padrate three-state disable {{ cell }} {{ related }} to {{ pin }} at {{ corner.name }}
{% for line in models %}{{ line }}
{% endfor %}.include {{ netlist }}
.temp {{ corner.temp }}

* supplies, each from its own source
vvdd vdd 0 {{ corner.vdd }}
vvss vss 0 0
viovdd iovdd 0 {{ corner.iovdd }}
viovss iovss 0 0

* enable ramp and side inputs, set for each point
vin {{ related }} 0 pwl(0 {{ input_swing }} 1n {{ input_swing }} 1.1n 0)
{% for name in sides %}vside_{{ name }} {{ name }} 0 0
{% endfor %}
* cell, then a 0 V probe between the pad pin and its load
xdut {{ ports | join(' ') }} {{ cell }}
vprobe padload {{ pin }} 0
cload padload 0 1p

* pull to the rail the driver released the pad from
rpull padload pullrail {{ pull }}
vpull pullrail 0 0
.save v({{ related }}) v({{ pin }}) i(vprobe)
.end
