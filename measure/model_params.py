from pathlib import Path

from measure.waves import MeasureError

# Parameters of model/bitco_ota.va, in SI units, in the order that the datasheet lists them
NAMES = ("a0", "vos", "gm", "fp2", "cin", "cout", "islew", "swing", "soft", "tau_wake")
SIGNED = ("vos",)


def read_params(path):
    """Model parameters from a file of `name = value` lines; # starts a comment. Every name of NAMES
    must be there once, with a finite value, positive unless it is in SIGNED, and no other name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, sep, value = (part.strip() for part in text.partition("="))
        if not sep or name not in NAMES:
            raise MeasureError(f"{path}:{number}: not a model parameter: {line!r}")
        if name in params:
            raise MeasureError(f"{path}:{number}: {name} given twice")
        try:
            params[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable value {value!r}") from None
        if not abs(params[name]) < float("inf") or (name not in SIGNED and params[name] <= 0):
            raise MeasureError(f"{path}:{number}: {name} must be finite{'' if name in SIGNED else ' and positive'}")
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return params


def write_params(path, params, header):
    lines = [f"# {header}"] + [f"{name} = {params[name]:.6g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def instance_line(name, nodes, model, params):
    """An ngspice .model card for the compiled bitco_ota and one instance of it."""
    values = " ".join(f"{key}={params[key]:.6g}" for key in NAMES)
    return f".model {model} bitco_ota {values}\n{name} {' '.join(nodes)} {model}\n"


def amp_subckt(params):
    """bitco_amp on the model, to stand in the IP's top for the transistor amplifier. The model takes
    no reference current and senses its own outputs."""
    card = instance_line("namp", ["ginp", "ginn", "outp", "outn", "vcm", "pd"], "bitco_ota_model", params)
    return f".subckt bitco_amp vdda vss iref vcm ginp ginn outp outn cmsp cmsn pd\n{card}.ends bitco_amp\n"
