from pauk import layers


def finger_nets(cell):
    """Nets of each finger from left to right, read back from the drawn Via3 cuts on the Metal4 tracks."""
    dbu = cell.layout.dbu
    origins = sorted(instance.dcplx_trans.disp.x for instance in cell.cell.each_inst())
    nets = {x: set() for x in origins}
    tracks = {name: ports[0].box for name, ports in cell.ports.items() if ports[0].layer == "Metal4"}
    for shape in cell.cell.shapes(layers.index(cell.layout, "Via3")).each():
        centre = shape.bbox().center().to_dtype(dbu)
        owner = max(x for x in origins if x <= centre.x)
        nets[owner] |= {name for name, box in tracks.items() if box.contains(centre)}
    return origins, [nets[x] for x in origins]
