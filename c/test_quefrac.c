/* Tests of the bring-up code: divide word, refused inputs, packing, and the poll loop on a fake shim. */
#include <inttypes.h>
#include <limits.h>
#include <stdio.h>
#include <string.h>

#include "quefrac.h"

static unsigned passed;
static unsigned failed;

#define CHECK(cond, ...)                                              \
    do {                                                              \
        if (cond) {                                                   \
            passed++;                                                 \
        } else {                                                      \
            failed++;                                                 \
            printf("FAIL %s:%d: ", __FILE__, __LINE__);               \
            printf(__VA_ARGS__);                                      \
            printf("\n");                                             \
        }                                                             \
    } while (0)

#define NEVER UINT_MAX

/* divide word */

struct word_case {
    const char *label;
    uint64_t num;
    uint64_t den;
    unsigned n, f, m, cp;
};

static const struct word_case word_cases[] = {
    { "500 MHz", 500000000u, 1, 5, 0, 1, 2 },
    { "533.33 MHz (1600/3)", 1600000000u, 3, 5, 1, 3, 2 },
    { "(5 + 62/63) x 100 MHz", 37700000000u, 63, 5, 62, 63, 3 },
    { "(9 + 62/63) x 100 MHz", 62900000000u, 63, 9, 62, 63, 7 },
    { "1000 MHz", 1000000000u, 1, 10, 0, 1, 7 },
    /* lowest terms and the smallest M */
    { "1600/3 MHz as 3200/6", 3200000000u, 6, 5, 1, 3, 2 },
    { "5 + 1/3 over a large denominator", 1600000000000000u, 3000000u, 5, 1, 3, 2 },
    { "1000 MHz over 2^33", 8589934592000000000u, 8589934592u, 10, 0, 1, 7 },
    { "550 MHz, M 2", 550000000u, 1, 5, 1, 2, 3 },
    { "600 MHz, M 1", 600000000u, 1, 6, 0, 1, 3 },
    { "666.67 MHz (2000/3)", 2000000000u, 3, 6, 2, 3, 4 },
    { "5 + 1/63", 31600000000u, 63, 5, 1, 63, 2 },
    /* pump code rounding */
    { "5 + 31/63 rounds down", 34600000000u, 63, 5, 31, 63, 2 },
    { "5 + 32/63 rounds up", 34700000000u, 63, 5, 32, 63, 3 },
    { "9 + 1/2 rounds up", 950000000u, 1, 9, 1, 2, 7 },
};

static void test_divide_word(void)
{
    for (size_t k = 0; k < sizeof word_cases / sizeof word_cases[0]; k++) {
        const struct word_case *c = &word_cases[k];
        struct qf_word w;
        memset(&w, 0xa5, sizeof w);
        enum qf_status s = qf_divide_word(c->num, c->den, &w);
        CHECK(s == QF_OK, "%s: %s", c->label, qf_status_name(s));
        if (s != QF_OK)
            continue;
        CHECK(w.n == c->n && w.f == c->f && w.m == c->m && w.cp == c->cp && w.del == QF_DEL_DEFAULT,
              "%s: N %u F %u M %u CP %u DEL %u, expected %u %u %u %u %u", c->label, w.n, w.f, w.m, w.cp, w.del,
              c->n, c->f, c->m, c->cp, QF_DEL_DEFAULT);
    }
}

static unsigned gcd_u(unsigned a, unsigned b)
{
    while (b != 0) {
        unsigned r = a % b;
        a = b;
        b = r;
    }
    return a;
}

/* every legal N + F/M, given over M and over 7M: the word back is the fraction in lowest terms */
static void test_every_ratio(void)
{
    unsigned words = 0, wrong = 0;
    for (unsigned m = 1; m <= QF_M_MAX; m++) {
        for (unsigned n = 5; n <= 10; n++) {
            for (unsigned f = 0; f < m; f++) {
                if (n == 10 && f != 0)
                    continue;
                unsigned g = gcd_u(f, m);
                unsigned m_low = f == 0 ? 1 : m / g;
                unsigned f_low = f == 0 ? 0 : f / g;
                unsigned cp = n - 3 + (2 * f >= m ? 1 : 0);
                for (uint64_t scale = 1; scale <= 7; scale += 6) {
                    struct qf_word w;
                    uint64_t num = (uint64_t)(n * m + f) * QF_FREF_HZ * scale;
                    enum qf_status s = qf_divide_word(num, (uint64_t)m * scale, &w);
                    words++;
                    if (s != QF_OK || w.n != n || w.f != f_low || w.m != m_low || w.cp != cp) {
                        if (wrong++ < 5)
                            printf("  %u + %u/%u over %" PRIu64 ": status %d, N %u F %u M %u CP %u\n", n, f, m,
                                   (uint64_t)m * scale, s, w.n, w.f, w.m, w.cp);
                    }
                }
            }
        }
    }
    CHECK(wrong == 0 && words > 0, "%u of %u ratios gave the wrong word", wrong, words);
}

struct refused_case {
    const char *label;
    uint64_t num;
    uint64_t den;
    enum qf_status status;
};

static const struct refused_case refused_cases[] = {
    { "0 Hz", 0, 1, QF_ERR_BELOW_RANGE },
    { "499999999 Hz", 499999999u, 1, QF_ERR_BELOW_RANGE },
    { "500 MHz less 1/63 Hz", 31499999999u, 63, QF_ERR_BELOW_RANGE },
    { "1 Hz as max/max", UINT64_MAX, UINT64_MAX, QF_ERR_BELOW_RANGE },
    { "1000000001 Hz", 1000000001u, 1, QF_ERR_ABOVE_RANGE },
    { "1000 MHz and 1/2 Hz", 2000000001u, 2, QF_ERR_ABOVE_RANGE },
    { "1000 MHz and 1/3 Hz", 3000000001u, 3, QF_ERR_ABOVE_RANGE },
    { "2^64 - 1 Hz", UINT64_MAX, 1, QF_ERR_ABOVE_RANGE },
    { "zero denominator", 1000000000u, 0, QF_ERR_ZERO_DENOMINATOR },
    { "0/0", 0, 0, QF_ERR_ZERO_DENOMINATOR },
    { "5 + 1/64 (M 64)", 501562500u, 1, QF_ERR_NOT_EXACT },
    { "600000001 Hz", 600000001u, 1, QF_ERR_NOT_EXACT },
    { "500 MHz and 1/64 Hz", 32000000001u, 64, QF_ERR_NOT_EXACT },
    { "500 MHz and 1/63 Hz", 31500000001u, 63, QF_ERR_NOT_EXACT },
    { "5 + 1/127", 63600000000u, 127, QF_ERR_NOT_EXACT },
    { "near 500 MHz over a large prime", 1000000000000000000u, 1999999999u, QF_ERR_NOT_EXACT },
};

static void test_refused(void)
{
    for (size_t k = 0; k < sizeof refused_cases / sizeof refused_cases[0]; k++) {
        const struct refused_case *c = &refused_cases[k];
        struct qf_word w;
        enum qf_status s = qf_divide_word(c->num, c->den, &w);
        CHECK(s == c->status, "%s: got '%s', expected '%s'", c->label, qf_status_name(s),
              qf_status_name(c->status));
    }
    CHECK(qf_divide_word(1000000000u, 1, NULL) == QF_ERR_ARGUMENT, "null word accepted");
}

/* packing */

static void test_pack(void)
{
    struct qf_word w = { 0, 0, 0, 0, 3 };
    CHECK(qf_pack(&w) == 0x600000u, "DEL 3 at 0x%06" PRIx32, qf_pack(&w));
    w = (struct qf_word){ 0, 0, 0, 7, 0 };
    CHECK(qf_pack(&w) == 0x1c0000u, "CP 7 at 0x%06" PRIx32, qf_pack(&w));
    w = (struct qf_word){ 0, 0, 63, 0, 0 };
    CHECK(qf_pack(&w) == 0x03f000u, "M 63 at 0x%06" PRIx32, qf_pack(&w));
    w = (struct qf_word){ 0, 63, 0, 0, 0 };
    CHECK(qf_pack(&w) == 0x000fc0u, "F 63 at 0x%06" PRIx32, qf_pack(&w));
    w = (struct qf_word){ 63, 0, 0, 0, 0 };
    CHECK(qf_pack(&w) == 0x00003fu, "N 63 at 0x%06" PRIx32, qf_pack(&w));
    w = (struct qf_word){ 0xffc0 | 5, 0x40 | 1, 0x40 | 3, 0x8 | 2, 0x4 | 1 };
    CHECK(qf_pack(&w) == 0x283045u, "fields over their widths: 0x%06" PRIx32, qf_pack(&w));
    /* 5 + 1/3, CP 2, DEL 1 */
    CHECK(qf_divide_word(1600000000u, 3, &w) == QF_OK && qf_pack(&w) == 0x283045u, "1600/3 MHz: 0x%06" PRIx32,
          qf_pack(&w));
    /* 10, CP 7, DEL 1: the logic's reset word */
    CHECK(qf_divide_word(1000000000u, 1, &w) == QF_OK && qf_pack(&w) == 0x3c100au, "1000 MHz: 0x%06" PRIx32,
          qf_pack(&w));
    CHECK(qf_pack(&w) >> 23 == 0, "word wider than 23 bits");
}

/* poll loop on a fake shim */

struct fake {
    unsigned writes;
    uint32_t word;
    unsigned reads;
    uint64_t now_us;
    uint64_t write_us;
    uint64_t first_read_us;
    unsigned stale;         /* bits shown until QF_SETTLE_US after le */
    unsigned lock_at;       /* read number from which each bit shows */
    unsigned cal_fail_at;
    unsigned word_err_at;
    unsigned vc_edge_at;
    unsigned vc_edge_clear;  /* 1: a write clears vc_edge, as a valid word does */
};

static void fake_write(void *ctx, uint32_t word)
{
    struct fake *f = ctx;
    f->writes++;
    f->word = word;
    f->write_us = f->now_us;
}

static unsigned fake_status(void *ctx)
{
    struct fake *f = ctx;
    unsigned bits = 0;
    if (f->reads++ == 0)
        f->first_read_us = f->now_us;
    if (f->writes == 0 || f->now_us < f->write_us + QF_SETTLE_US)
        bits |= f->stale;
    if (f->reads >= f->lock_at)
        bits |= QF_STATUS_LOCK;
    if (f->reads >= f->cal_fail_at)
        bits |= QF_STATUS_CAL_FAIL;
    if (f->reads >= f->word_err_at)
        bits |= QF_STATUS_WORD_ERR;
    if (f->reads >= f->vc_edge_at && !(f->vc_edge_clear && f->writes != 0))
        bits |= QF_STATUS_VC_EDGE;
    return bits;
}

static void fake_wait(void *ctx, uint32_t us)
{
    struct fake *f = ctx;
    f->now_us += us;
}

static struct fake fake_new(unsigned lock_at, unsigned cal_fail_at, unsigned word_err_at)
{
    struct fake f;
    memset(&f, 0, sizeof f);
    f.lock_at = lock_at;
    f.cal_fail_at = cal_fail_at;
    f.word_err_at = word_err_at;
    f.vc_edge_at = NEVER;
    return f;
}

static struct qf_shim shim_of(struct fake *f)
{
    struct qf_shim s = { fake_write, fake_status, fake_wait, f };
    return s;
}

static void test_poll(void)
{
    struct qf_word w;
    qf_divide_word(1600000000u, 3, &w);

    struct fake f = fake_new(5, NEVER, NEVER);
    struct qf_shim s = shim_of(&f);
    enum qf_status r = qf_start(&s, &w, 10, 2);
    CHECK(r == QF_LOCKED, "lock on read 5: %s", qf_status_name(r));
    CHECK(f.writes == 1 && f.word == 0x283045u, "%u writes, last 0x%06" PRIx32, f.writes, f.word);
    CHECK(f.reads == 5, "%u reads to a lock on read 5", f.reads);
    CHECK(f.now_us == QF_SETTLE_US + 4 * 2, "%" PRIu64 " us waited", f.now_us);

    f = fake_new(NEVER, 3, NEVER);
    s = shim_of(&f);
    r = qf_start(&s, &w, 10, 2);
    CHECK(r == QF_CAL_FAIL && f.reads == 3, "cal_fail on read 3: %s after %u reads", qf_status_name(r), f.reads);

    f = fake_new(1, NEVER, 1);
    s = shim_of(&f);
    r = qf_start(&s, &w, 10, 2);
    CHECK(r == QF_WORD_ERR && f.reads == 1, "word_err with the old lock: %s after %u reads", qf_status_name(r),
          f.reads);

    f = fake_new(NEVER, 2, 2);
    s = shim_of(&f);
    r = qf_start(&s, &w, 10, 2);
    CHECK(r == QF_WORD_ERR, "word_err with cal_fail: %s", qf_status_name(r));

    f = fake_new(NEVER, NEVER, NEVER);
    s = shim_of(&f);
    r = qf_start(&s, &w, 7, 3);
    CHECK(r == QF_TIMEOUT, "no flag: %s", qf_status_name(r));
    CHECK(f.reads == 7 && f.now_us == QF_SETTLE_US + 6 * 3, "time-out after %u reads and %" PRIu64 " us", f.reads,
          f.now_us);

    /* lock on the last poll allowed, and one poll too late */
    f = fake_new(7, NEVER, NEVER);
    s = shim_of(&f);
    r = qf_start(&s, &w, 7, 3);
    CHECK(r == QF_LOCKED, "lock on the last poll: %s", qf_status_name(r));
    f = fake_new(8, NEVER, NEVER);
    s = shim_of(&f);
    r = qf_start(&s, &w, 7, 3);
    CHECK(r == QF_TIMEOUT && f.reads == 7, "lock after the last poll: %s after %u reads", qf_status_name(r),
          f.reads);

    /* lock and cal_fail of the previous word, before the sequencer restarts */
    f = fake_new(NEVER, NEVER, NEVER);
    f.stale = QF_STATUS_LOCK | QF_STATUS_CAL_FAIL;
    s = shim_of(&f);
    r = qf_start(&s, &w, 4, 1);
    CHECK(r == QF_TIMEOUT, "stale lock taken: %s", qf_status_name(r));
    CHECK(f.first_read_us >= f.write_us + QF_SETTLE_US, "first read %" PRIu64 " us after le",
          f.first_read_us - f.write_us);

    /* zero poll spacing is still bounded by the count */
    f = fake_new(NEVER, NEVER, NEVER);
    s = shim_of(&f);
    r = qf_start(&s, &w, 5, 0);
    CHECK(r == QF_TIMEOUT && f.reads == 5, "zero spacing: %s after %u reads", qf_status_name(r), f.reads);
}

static void test_bringup(void)
{
    struct fake f = fake_new(3, NEVER, NEVER);
    struct qf_shim s = shim_of(&f);
    struct qf_word w;
    enum qf_status r = qf_bringup(&s, 37700000000u, 63, NULL, &w);
    CHECK(r == QF_LOCKED && w.n == 5 && w.f == 62 && w.m == 63 && w.cp == 3 && w.del == 1,
          "5 + 62/63: %s, N %u F %u M %u CP %u DEL %u", qf_status_name(r), w.n, w.f, w.m, w.cp, w.del);
    CHECK(f.writes == 1 && f.word == qf_pack(&w), "word written 0x%06" PRIx32, f.word);

    struct qf_options o = { 3, 4, 5 };
    f = fake_new(NEVER, NEVER, NEVER);
    s = shim_of(&f);
    r = qf_bringup(&s, 1000000000u, 1, &o, &w);
    CHECK(r == QF_TIMEOUT && f.reads == 4 && f.now_us == QF_SETTLE_US + 3 * 5, "options: %s, %u reads, %" PRIu64
          " us", qf_status_name(r), f.reads, f.now_us);
    CHECK(f.word >> QF_DEL_SHIFT == 3 && w.del == 3, "DEL 3 asked, word 0x%06" PRIx32, f.word);

    f = fake_new(NEVER, NEVER, NEVER);
    s = shim_of(&f);
    r = qf_bringup(&s, 1000000000u, 1, NULL, NULL);
    CHECK(r == QF_TIMEOUT && f.reads == QF_POLLS_DEFAULT, "default polls: %s, %u reads", qf_status_name(r),
          f.reads);
    CHECK(f.word >> QF_DEL_SHIFT == QF_DEL_DEFAULT, "default DEL, word 0x%06" PRIx32, f.word);

    /* refused before anything is written */
    const struct { const char *label; uint64_t num, den; enum qf_status status; } refused[] = {
        { "below", 499999999u, 1, QF_ERR_BELOW_RANGE },
        { "above", 1000000001u, 1, QF_ERR_ABOVE_RANGE },
        { "not exact", 501562500u, 1, QF_ERR_NOT_EXACT },
        { "zero denominator", 1, 0, QF_ERR_ZERO_DENOMINATOR },
    };
    for (size_t k = 0; k < sizeof refused / sizeof refused[0]; k++) {
        f = fake_new(1, NEVER, NEVER);
        s = shim_of(&f);
        r = qf_bringup(&s, refused[k].num, refused[k].den, NULL, NULL);
        CHECK(r == refused[k].status && f.writes == 0 && f.reads == 0, "%s: %s, %u writes", refused[k].label,
              qf_status_name(r), f.writes);
    }

    o = (struct qf_options){ 4, 10, 1 };
    f = fake_new(1, NEVER, NEVER);
    s = shim_of(&f);
    r = qf_bringup(&s, 1000000000u, 1, &o, NULL);
    CHECK(r == QF_ERR_ARGUMENT && f.writes == 0, "DEL 4: %s", qf_status_name(r));
    o = (struct qf_options){ 1, 0, 1 };
    r = qf_bringup(&s, 1000000000u, 1, &o, NULL);
    CHECK(r == QF_ERR_ARGUMENT && f.writes == 0, "no polls: %s", qf_status_name(r));
    r = qf_bringup(NULL, 1000000000u, 1, NULL, NULL);
    CHECK(r == QF_ERR_ARGUMENT, "null shim: %s", qf_status_name(r));
    s.status = NULL;
    r = qf_bringup(&s, 1000000000u, 1, NULL, NULL);
    CHECK(r == QF_ERR_ARGUMENT && f.writes == 0, "shim without status: %s", qf_status_name(r));
    s = shim_of(&f);
    CHECK(qf_start(&s, NULL, 10, 1) == QF_ERR_ARGUMENT && f.writes == 0, "null word started");
}

static void test_check(void)
{
    struct fake f = fake_new(1, NEVER, NEVER);
    struct qf_shim s = shim_of(&f);
    enum qf_status r = qf_check(&s);
    CHECK(r == QF_LOCKED && f.reads == 1 && f.writes == 0, "lock: %s", qf_status_name(r));

    f = fake_new(1, NEVER, NEVER);
    f.vc_edge_at = 1;
    s = shim_of(&f);
    r = qf_check(&s);
    CHECK(r == QF_VC_EDGE, "lock with vc_edge: %s", qf_status_name(r));

    /* vc_edge stays set after a loss of lock until a word; the search is what counts */
    f = fake_new(NEVER, NEVER, NEVER);
    f.vc_edge_at = 1;
    s = shim_of(&f);
    r = qf_check(&s);
    CHECK(r == QF_NOT_LOCKED, "vc_edge without lock: %s", qf_status_name(r));

    f = fake_new(1, 1, NEVER);
    s = shim_of(&f);
    r = qf_check(&s);
    CHECK(r == QF_CAL_FAIL, "cal_fail: %s", qf_status_name(r));

    /* a refused word leaves the running loop's state to report */
    f = fake_new(1, NEVER, 1);
    s = shim_of(&f);
    r = qf_check(&s);
    CHECK(r == QF_LOCKED, "lock with word_err: %s", qf_status_name(r));

    CHECK(qf_check(NULL) == QF_ERR_ARGUMENT, "null shim checked");
    s.status = NULL;
    CHECK(qf_check(&s) == QF_ERR_ARGUMENT, "shim without status checked");

    /* vc_edge, then a new search on the same word: one write, lock on the fourth read after it */
    struct qf_word w;
    qf_divide_word(1000000000u, 1, &w);
    f = fake_new(1, NEVER, NEVER);
    f.vc_edge_at = 1;
    f.vc_edge_clear = 1;
    s = shim_of(&f);
    r = qf_check(&s);
    CHECK(r == QF_VC_EDGE, "before the new search: %s", qf_status_name(r));
    f.lock_at = 5;
    r = qf_recalibrate(&s, &w, 10, 1);
    CHECK(r == QF_LOCKED && f.writes == 1 && f.word == qf_pack(&w) && f.reads == 5,
          "new search: %s, %u writes, word 0x%06" PRIx32 ", %u reads", qf_status_name(r), f.writes, f.word, f.reads);
    r = qf_check(&s);
    CHECK(r == QF_LOCKED, "after the new search: %s", qf_status_name(r));
    CHECK(qf_recalibrate(&s, NULL, 10, 1) == QF_ERR_ARGUMENT && f.writes == 1, "null word recalibrated");
}

int main(void)
{
    test_divide_word();
    test_every_ratio();
    test_refused();
    test_pack();
    test_poll();
    test_bringup();
    test_check();
    printf("%u passed, %u failed\n", passed, failed);
    return failed != 0;
}
