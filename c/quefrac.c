/* quefrac bring-up code */
#include "quefrac.h"

#include <stddef.h>

#define RATE_MIN_HZ 500000000u
#define RATE_MAX_HZ 1000000000u
#define DEL_MAX 3u

static uint64_t gcd(uint64_t a, uint64_t b)
{
    while (b != 0) {
        uint64_t r = a % b;
        a = b;
        b = r;
    }
    return a;
}

enum qf_status qf_divide_word(uint64_t rate_num, uint64_t rate_den, struct qf_word *word)
{
    if (word == NULL)
        return QF_ERR_ARGUMENT;
    if (rate_den == 0)
        return QF_ERR_ZERO_DENOMINATOR;

    /* range on the integer part, so no product can overflow */
    uint64_t whole = rate_num / rate_den;
    uint64_t rest = rate_num % rate_den;
    if (whole < RATE_MIN_HZ)
        return QF_ERR_BELOW_RANGE;
    if (whole > RATE_MAX_HZ || (whole == RATE_MAX_HZ && rest != 0))
        return QF_ERR_ABOVE_RANGE;

    /* rate a/b Hz in lowest terms: an exact N + F/M needs b to divide M */
    uint64_t g = gcd(rate_num, rate_den);
    uint64_t a = rate_num / g;
    uint64_t b = rate_den / g;
    if (b > QF_M_MAX)
        return QF_ERR_NOT_EXACT;

    /* ratio p/q = a / (b fref) in lowest terms; q is the smallest M */
    uint64_t q = b * QF_FREF_HZ;
    g = gcd(a, q);
    uint64_t p = a / g;
    q /= g;
    if (q > QF_M_MAX)
        return QF_ERR_NOT_EXACT;

    word->n = (unsigned)(p / q);
    word->f = (unsigned)(p % q);
    word->m = (unsigned)q;
    /* round(N + F/M) - 3, a half rounds up */
    word->cp = word->n - 3 + (2 * word->f >= word->m ? 1 : 0);
    word->del = QF_DEL_DEFAULT;
    return QF_OK;
}

uint32_t qf_pack(const struct qf_word *word)
{
    return ((uint32_t)(word->del & 0x3u) << QF_DEL_SHIFT)
         | ((uint32_t)(word->cp & 0x7u) << QF_CP_SHIFT)
         | ((uint32_t)(word->m & 0x3fu) << QF_M_SHIFT)
         | ((uint32_t)(word->f & 0x3fu) << QF_F_SHIFT)
         | ((uint32_t)(word->n & 0x3fu) << QF_N_SHIFT);
}

enum qf_status qf_start(const struct qf_shim *shim, const struct qf_word *word, unsigned max_polls,
                        uint32_t poll_us)
{
    if (shim == NULL || shim->write == NULL || shim->status == NULL || shim->wait_us == NULL || word == NULL
        || max_polls == 0)
        return QF_ERR_ARGUMENT;

    shim->write(shim->ctx, qf_pack(word));
    shim->wait_us(shim->ctx, QF_SETTLE_US);
    for (unsigned poll = 0; poll < max_polls; poll++) {
        if (poll != 0)
            shim->wait_us(shim->ctx, poll_us);
        unsigned status = shim->status(shim->ctx);
        /* a refused word leaves the old lock standing */
        if (status & QF_STATUS_WORD_ERR)
            return QF_WORD_ERR;
        if (status & QF_STATUS_CAL_FAIL)
            return QF_CAL_FAIL;
        if (status & QF_STATUS_LOCK)
            return QF_LOCKED;
    }
    return QF_TIMEOUT;
}

enum qf_status qf_bringup(const struct qf_shim *shim, uint64_t rate_num, uint64_t rate_den,
                          const struct qf_options *options, struct qf_word *applied)
{
    struct qf_options defaults = { QF_DEL_DEFAULT, QF_POLLS_DEFAULT, QF_POLL_US_DEFAULT };
    if (options == NULL)
        options = &defaults;
    if (shim == NULL || options->del > DEL_MAX || options->max_polls == 0)
        return QF_ERR_ARGUMENT;

    struct qf_word word;
    enum qf_status status = qf_divide_word(rate_num, rate_den, &word);
    if (status != QF_OK)
        return status;
    word.del = options->del;
    if (applied != NULL)
        *applied = word;
    return qf_start(shim, &word, options->max_polls, options->poll_us);
}

enum qf_status qf_check(const struct qf_shim *shim)
{
    if (shim == NULL || shim->status == NULL)
        return QF_ERR_ARGUMENT;
    unsigned status = shim->status(shim->ctx);
    if (status & QF_STATUS_CAL_FAIL)
        return QF_CAL_FAIL;
    if (!(status & QF_STATUS_LOCK))
        return QF_NOT_LOCKED;
    return (status & QF_STATUS_VC_EDGE) ? QF_VC_EDGE : QF_LOCKED;
}

/* a valid word restarts the search and clears vc_edge */
enum qf_status qf_recalibrate(const struct qf_shim *shim, const struct qf_word *word, unsigned max_polls,
                              uint32_t poll_us)
{
    return qf_start(shim, word, max_polls, poll_us);
}

const char *qf_status_name(enum qf_status status)
{
    switch (status) {
    case QF_OK:
        return "word computed";
    case QF_LOCKED:
        return "locked";
    case QF_CAL_FAIL:
        return "cal_fail: the end band can't reach the rate";
    case QF_WORD_ERR:
        return "word_err: the logic refused the word";
    case QF_TIMEOUT:
        return "time-out: no lock within the polls";
    case QF_VC_EDGE:
        return "vc_edge: locked with vctrl at the window's edge; recalibrate when the clock may stop";
    case QF_NOT_LOCKED:
        return "not locked: searching or acquiring";
    case QF_ERR_ZERO_DENOMINATOR:
        return "rate with a zero denominator";
    case QF_ERR_BELOW_RANGE:
        return "rate below 500 MHz";
    case QF_ERR_ABOVE_RANGE:
        return "rate above 1000 MHz";
    case QF_ERR_NOT_EXACT:
        return "rate not (N + F/M) x 100 MHz for any M up to 63";
    case QF_ERR_ARGUMENT:
        return "bad argument: null shim, call or word, DEL over 3 or no polls";
    }
    return "unknown status";
}
