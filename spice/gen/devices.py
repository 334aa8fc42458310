"""Device line helpers"""


def mos(name, drain, gate, source, bulk, model, width, length, fingers=1, multiplier=1):
    """Return a MOSFET line with junction areas and perimeters for 0.34 um of diffusion."""
    area = f"{width * 0.34:.4g}p"
    perimeter = f"{2 * (width + fingers * 0.34):.4g}u"
    finger_text = f" ng={fingers}" if fingers > 1 else ""
    multiplier_text = f" m={multiplier}" if multiplier > 1 else ""
    return (f"{name} {drain} {gate} {source} {bulk} {model} w={width:g}u l={length}{finger_text}"
            f" as={area} ad={area} ps={perimeter} pd={perimeter}{multiplier_text}")
