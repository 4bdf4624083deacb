    # wiring
{% for shape in shapes %}
    box values {{ shape.x0 }}um {{ shape.y0 }}um {{ shape.x1 }}um {{ shape.y1 }}um
    paint {{ shape.layer }}
{% endfor %}

    # net names
{% for label in labels %}
    box values {{ label.x0 }}um {{ label.y0 }}um {{ label.x1 }}um {{ label.y1 }}um
    label {{ label.name }} c {{ label.layer }}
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
