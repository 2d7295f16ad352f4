"""Write bench records the way the decks do (wrdata with a single time column)."""

import os


def write_record(folder, columns, info):
    names = list(columns)
    time = columns[names[0]]
    with open(os.path.join(folder, "wave.dat"), "w") as handle:
        handle.write(" ".join(["time"] + names[1:]) + "\n")
        for row in range(len(time)):
            handle.write(" ".join(f"{columns[name][row]:.12e}" for name in names) + "\n")
    with open(os.path.join(folder, "wave_info.txt"), "w") as handle:
        for name, value in info.items():
            handle.write(f"{name} = {value:.6e}\n")
