def wrap(text, width=100):
    """A SPICE line broken into continuation lines of about the given width."""
    lines, current = [], ""
    for word in text.split(" "):
        if len(current) + len(word) > width:
            lines.append(current)
            current = "+"
        current += (" " if current else "") + word
    lines.append(current)
    return "\n".join(lines)
