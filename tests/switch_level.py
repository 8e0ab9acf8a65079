def conducts(kind, gate):
    return gate == (1 if kind == "nmos" else 0)


def reached(net, channels, fixed):
    """The fixed nets that net reaches through conducting channels."""
    seen, todo, found = {net}, [net], set()
    while todo:
        here = todo.pop()
        for device in channels:
            if here in (device.drain, device.source):
                there = device.source if here == device.drain else device.drain
                if there in fixed:
                    found.add(there)
                elif there not in seen:
                    seen.add(there)
                    todo.append(there)
    return found
