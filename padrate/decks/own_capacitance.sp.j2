* padrate own capacitance of {{ cell }} {{ pin }}, held at its rail after {{ vector }}, at {{ corner.name }}, {{ temp }} C
{% for line in models %}{{ line }}
{% endfor %}.include {{ netlist }}
.temp {{ temp }}

* supplies
vvdd vdd 0 {{ corner.vdd }}
vvss vss 0 0
viovdd iovdd 0 {{ corner.iovdd }}
viovss iovss 0 0

* inputs at their levels after the event
{% for name, volts in inputs.items() %}vin_{{ name }} {{ name }} 0 {{ volts }}
{% endfor %}
* the output pin, held at a level set for each run by a source whose small-signal current is the pin's admittance
vpin {{ pin }} 0 dc 0 ac 1

* cell
xdut {{ ports | join(' ') }} {{ cell }}
.end
