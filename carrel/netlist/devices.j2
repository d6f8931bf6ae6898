{% macro mos(name, drain, gate, source, body, device) -%}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body }} {{ device.model }} W={{ device.w | number }} L={{ device.l | number }} nf={{ device.nf }}
{%- endmacro %}
{% macro resistor(name, first, last, device, prefix) -%}
{% for index in range(device.segments) -%}
X{{ name }}{{ index }} {{ first if loop.first else "%s_%d" % (prefix, index) }} {{ last if loop.last else "%s_%d" % (prefix, index + 1) }} vss {{ device.model }} l={{ device.segment_length | number }}
{% endfor -%}
{%- endmacro %}
{% macro capacitor(name, top, bottom, device) -%}
X{{ name }} {{ top }} {{ bottom }} {{ device.model }} w={{ device.w | number }} l={{ device.l | number }}
{%- endmacro %}
