# {{ cell }}: written by leamatch.primitives.capacitor_array
drc off
if {[catch {
    load {{ cell }}
    box values 0 0 0 0

    # unit capacitors from the kit's generator
{% for unit in units %}
    box position {{ unit.x }}um {{ unit.y }}um
{% if loop.first %}
    magic::gencell sg13g2::cap_cmim {{ unit.name }} w {{ unit_w }} l {{ unit_l }}
    set unitdef [instance list celldef {{ unit.name }}]
{% else %}
    getcell $unitdef child ll
    identify {{ unit.name }}
{% endif %}
{% endfor %}
    select clear

    # wiring
{% for shape in shapes %}
    box values {{ shape.x0 }}um {{ shape.y0 }}um {{ shape.x1 }}um {{ shape.y1 }}um
    paint {{ shape.layer }}
{% endfor %}

    # ports
{% for port in ports %}
    box values {{ port.x0 }}um {{ port.y0 }}um {{ port.x1 }}um {{ port.y1 }}um
    label {{ port.name }} c {{ port.layer }}
    port make {{ loop.index }}
{% endfor %}

    select top cell
    save {{ cell }}
    gds write {{ cell }}.gds
    puts "{{ done_mark }} {{ cell }}"
} err]} {
    puts "{{ error_mark }} $err"
}
quit -noprompt
