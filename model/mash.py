def swallow_sequence(k_values, acc=(0, 0, 0), carries=(0, 0, 0)):
    """S = 4 + y after each fdiv edge, from the MASH 1-1-1 equations with 24-bit accumulators."""
    acc1, acc2, acc3 = acc
    c2_d, c3_d, c3_dd = carries
    out = []
    for k in k_values:
        sum1 = acc1 + k
        sum2 = acc2 + sum1 % 2**24
        sum3 = acc3 + sum2 % 2**24
        c1, c2, c3 = sum1 >> 24, sum2 >> 24, sum3 >> 24
        out.append(4 + c1 + c2 - c2_d + c3 - 2 * c3_d + c3_dd)
        acc1, acc2, acc3 = sum1 % 2**24, sum2 % 2**24, sum3 % 2**24
        c2_d, c3_d, c3_dd = c2, c3, c3_d
    return out
