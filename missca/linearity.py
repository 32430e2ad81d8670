import numpy

from .measure import MeasurementError

BITS = 10


def integer_codes(codes, what="codes"):
    values = numpy.asarray(codes, dtype=float)
    if values.ndim != 1 or values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise MeasurementError(f"{what}: missing or not a number")
    if numpy.any(values != numpy.round(values)):
        raise MeasurementError(f"{what}: not whole codes")
    return values.astype(int)


def code_density(codes, bits=BITS):
    """DNL of each inner code and INL at each inner code's lower transition, in lsb, from the codes of evenly
    spread inputs that overrun both ends of the range. INL is taken against the endpoint line through the
    first and the last transition."""
    codes = integer_codes(codes)
    top = (1 << bits) - 1
    hits = numpy.bincount(codes[(codes >= 0) & (codes <= top)], minlength=top + 1)
    if hits[0] == 0 or hits[top] == 0:
        raise MeasurementError("the inputs do not reach both end codes, so the end transitions are unknown")
    inner = hits[1:top]
    dnl = inner / inner.mean() - 1
    inl = numpy.concatenate([[0.0], numpy.cumsum(dnl)[:-1]])
    return dnl, inl


def peaks(codes, bits=BITS):
    """Peak DNL and INL magnitudes, with the codes where they fall."""
    dnl, inl = code_density(codes, bits)
    dnl_at, inl_at = int(numpy.argmax(numpy.abs(dnl))), int(numpy.argmax(numpy.abs(inl)))
    return abs(float(dnl[dnl_at])), dnl_at + 1, abs(float(inl[inl_at])), inl_at + 1


def agreement(model, transistor):
    """Largest code difference between two converters at the same inputs, with its index."""
    model, transistor = integer_codes(model, "model codes"), integer_codes(transistor, "transistor codes")
    if model.shape != transistor.shape:
        raise MeasurementError(f"{model.size} model codes against {transistor.size} transistor codes")
    differences = numpy.abs(model - transistor)
    index = int(numpy.argmax(differences))
    return int(differences[index]), index
