# ==============================================================================
# signals.py    Port lists, unknown bits and case outcomes of the logic
# ==============================================================================

import re
import xml.etree.ElementTree as ElementTree


class SignalError(RuntimeError):
    pass


def output_ports(text, module):
    """Names of the output ports of one module, in their order of declaration."""
    match = re.search(rf"(?s)\bmodule\s+{module}\b.*?\);", text)
    if not match:
        raise SignalError(f"no module {module} with a port list")
    header = re.sub(r"//[^\n]*", "", match[0])
    names = re.findall(r"\boutput\s+(?:logic|wire|reg|\w+_[et]\b)?\s*(?:\[[^\]]*\]\s*)*(\w+)", header)
    if not names:
        raise SignalError(f"module {module} declares no output")
    return names


def unknown_bits(value):
    """X and Z bits of a value printed as a binary string (0, 1, x, z, and the other nine-state letters)."""
    text = str(value).strip()
    if not text:
        raise SignalError("an empty value has no bits")
    if bad := set(text.lower()) - set("01xzuwlh-"):
        raise SignalError(f"{text!r} is not a binary value (holds {''.join(sorted(bad))})")
    return sum(1 for bit in text.lower() if bit not in "01")


def case_outcomes(text):
    """{case name: passed} from a JUnit results file."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise SignalError(f"the results file does not parse: {error}") from None
    outcomes = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise SignalError("a test case without a name")
        outcomes[name] = not any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))
    if not outcomes:
        raise SignalError("the results file holds no test case")
    return outcomes
