"""A small Liberty reader for the tests, kept apart from the project's writer."""

import re

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[A-Za-z0-9_.!&|^+\-*\[\]\']+|[(){};:,]|\\')


class Group:
    def __init__(self, kind, args):
        self.kind, self.args = kind, args
        self.attributes, self.complex, self.groups = {}, {}, []

    def find(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.args[:1] == [name])]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        assert len(found) == 1, f"{len(found)} groups {kind} {name} in {self.kind} {self.args}"
        return found[0]

    def table(self):
        rows = self.complex["values"]
        return [[float(value) for value in row.split(",")] for row in rows]


def _strip(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    tokens = [token for token in TOKEN.findall(text) if token != "\\"]
    position = 0

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def arguments():
        args = []
        assert take() == "("
        while tokens[position] != ")":
            token = take()
            if token != ",":
                args.append(_strip(token))
        take()
        return args

    def body(group):
        while tokens[position] != "}":
            name = take()
            if tokens[position] == ":":
                take()
                group.attributes[name] = _strip(take())
                assert take() == ";"
            else:
                args = arguments()
                if tokens[position] == "{":
                    take()
                    child = Group(name, args)
                    body(child)
                    take()
                    group.groups.append(child)
                else:
                    assert take() == ";"
                    group.complex[name] = args
        return group

    kind = take()
    top = Group(kind, arguments())
    assert take() == "{"
    return body(top)
