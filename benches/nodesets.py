""".nodeset lines that the benches' decks share."""
import re


def op_nodeset(path, deck, fail):
    """.nodeset lines of every node in a 'print all' file of an operating point, but nodes a voltage source of
    the deck sets and the models' internal nodes; fail(message) where fewer than 100 node voltages are there
    (the pump decks of the model and loop benches: doc/notes/311, 332)."""
    held = set()
    for line in deck.splitlines():
        w = line.split()
        if len(w) > 2 and w[0][0] in "VvBb":
            held.update(x.lower() for x in w[1:3])
    nodes = []
    for m in re.finditer(r"^(\S+) = (\S+)$", open(path).read(), re.M):
        name = m.group(1).lower()
        if not re.search(r"[#@()\[]", name) and name not in held:
            nodes.append(f"v({name})={float(m.group(2)):.9g}")
    if len(nodes) < 100:
        fail(f"{path}: only {len(nodes)} node voltages")
    return "\n".join(".nodeset " + " ".join(nodes[i:i + 6]) for i in range(0, len(nodes), 6))
