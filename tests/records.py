def write_record(path, x, *columns):
    rows = [" ".join(f"{x[k]:.10e} {column[k]:.10e}" for column in columns) for k in range(len(x))]
    path.write_text("\n".join(rows) + "\n")


def every_figure(capsys):
    """{name: [values]} of the `name = value` lines a post function printed"""
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = (part.strip() for part in line.split("="))
        found.setdefault(name, []).append(float(value))
    return found


def figures(capsys):
    return {name: values[-1] for name, values in every_figure(capsys).items()}
