"""Lock range after trim at one corner: the lockrange bench's command."""

import sys

from ilitra import command, edges, trim


def main():
    folder = command.folder()
    body = "\n".join([command.circuit(), ".control", command.control("trim_search.inc"),
                      "set edge_state = edges_state.json",
                      command.control("lock_edges.inc"), ".endc"])
    command.run("ilitra lock edges after trim", body, folder, "lockrange")
    table = trim.read_table(folder / "trim_table.txt")
    code = trim.chosen(table)
    print(f"trim_code_chosen = {code}")
    print(f"f_free_ghz = {table[code] / 1e9:.6g}")
    for name, value in edges.figures(edges.load(folder / "edges_state.json")).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        sys.exit(f"lockrange: {error}")
