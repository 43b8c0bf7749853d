* padrate pin capacitance {{ cell }} {{ pin }} at {{ corner.name }}
{% for line in models %}{{ line }}
{% endfor %}.include {{ netlist }}
.temp {{ corner.temp }}

* supplies, each from its own source
vvdd vdd 0 {{ corner.vdd }}
vvss vss 0 0
viovdd iovdd 0 {{ corner.iovdd }}
viovss iovss 0 0

* slow ramp on the pin, replaced for each edge
vin {{ pin }} 0 pwl(0 0 1n 0 2n {{ swing }})
{% for name, volts in sides.items() %}vside_{{ name }} {{ name }} 0 {{ volts }}
{% endfor %}{% for node, farads in loads.items() %}cload_{{ node }} {{ node }} 0 {{ farads }}
{% endfor %}
* cell
xdut {{ ports | join(' ') }} {{ cell }}
.save i(vin)
.end
