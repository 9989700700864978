"""Lock range after trim at one corner: the lockrange bench's command."""

from ilitra import command, edges, trim


def main():
    folder = command.folder()
    body = "\n".join([command.circuit(), ".control", command.control("trim_search.inc"),
                      "set edge_state = edges_state.json",
                      command.control("lock_edges.inc"), ".endc"])
    command.run("ilitra lock edges after trim", body, folder, "lockrange")
    code, f_free = trim.chosen_free(folder / "trim_table.txt")
    command.say("trim_code_chosen", code)
    command.say("f_free_ghz", f_free / 1e9)
    command.say("residual_pct", trim.residual_pct(f_free))
    for name, value in edges.figures(edges.load(folder / "edges_state.json")).items():
        command.say(name, value)


if __name__ == "__main__":
    command.entry("lockrange", main)
