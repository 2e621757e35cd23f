// ==============================================================================================
// test_ilfd_lock.cpp                            Tests of the ILFD lock test and edge search
// ==============================================================================================
#include <cmath>

#include "bench/ilfd_lock.hpp"
#include "check.hpp"

using namespace tubil;

namespace {

// Rising edges of an output at frequency, count of them from start.
std::vector<double> edges_at(double frequency, int count, double start = 1e-9) {
    std::vector<double> edges;
    for (int index = 0; index < count; ++index) edges.push_back(start + index / frequency);
    return edges;
}

}  // namespace

// ---------------------------------------------------------------------------------------------
// Lock window
// ---------------------------------------------------------------------------------------------

TEST_CASE("lock window: output at half the drive locks") {
    const auto window = judge_window(edges_at(1.6e9, 40), 1.0, 3.2e9, {});
    check::near(window.error, 0.0, 1e-9, "error at exactly half");
    check::that(window.locked, "locked");
}

TEST_CASE("lock window: error signed by the side of half the drive") {
    const auto fast = judge_window(edges_at(1.6e9 * (1 + 3e-4), 40), 1.0, 3.2e9, {});
    check::near(fast.error, 3e-4, 1e-8, "fast output");
    check::that(!fast.locked, "3e-4 fast is not locked");
    const auto slow = judge_window(edges_at(1.6e9 * (1 - 3e-4), 40), 1.0, 3.2e9, {});
    check::near(slow.error, -3e-4, 1e-8, "slow output");
    check::that(!slow.locked, "3e-4 slow is not locked");
    check::that(judge_window(edges_at(1.6e9 * (1 + 1e-4), 40), 1.0, 3.2e9, {}).locked, "1e-4 is inside the tolerance");
}

TEST_CASE("lock window: output at the drive itself is a factor of 2 off") {
    const auto window = judge_window(edges_at(3.2e9, 40), 1.0, 3.2e9, {});
    check::near(window.error, 1.0, 1e-9, "output at the drive");
    check::that(!window.locked, "not locked");
}

TEST_CASE("lock window: only the last cycles before its end count") {
    // 20 edges slow by 1 %, then 17 at half the drive: the last cycles lock
    auto edges = edges_at(1.6e9 * 0.99, 20);
    const auto tail = edges_at(1.6e9, 17, edges.back() + 1 / 1.6e9);
    edges.insert(edges.end(), tail.begin(), tail.end());
    check::that(judge_window(edges, 1.0, 3.2e9, {}).locked, "locked over the last cycles");
    // ending the window before the locked edges reads the slow ones
    const auto early = judge_window(edges, edges[19] + 1e-13, 3.2e9, {});
    check::near(early.error, -0.01, 1e-6, "slow part");
}

TEST_CASE("lock window: garbled input fails") {
    check::throws([] { judge_window(edges_at(1.6e9, 10), 1.0, 3.2e9, {}); }, "too few edges");
    check::throws([] { judge_window(edges_at(1.6e9, 40), 1.0, 0.0, {}); }, "zero drive");
    check::throws([] { judge_window(edges_at(1.6e9, 40), 1.0, NAN, {}); }, "drive not a number");
    check::throws(
        [] {
            auto edges = edges_at(1.6e9, 40);
            std::swap(edges[5], edges[6]);
            judge_window(edges, 1.0, 3.2e9, {});
        },
        "edges out of order");
    check::throws(
        [] {
            auto edges = edges_at(1.6e9, 40);
            edges[7] = NAN;
            judge_window(edges, 1.0, 3.2e9, {});
        },
        "edge not a number");
}

// ---------------------------------------------------------------------------------------------
// Edge search
// ---------------------------------------------------------------------------------------------

TEST_CASE("edge search: upper edge within one halving of a known threshold") {
    int calls = 0;
    const auto edge = search_edge([&](double offset) { ++calls; return offset < 0.0371; }, 0.0, 0.08, 7);
    check::that(edge.locked < 0.0371 && edge.locked > 0.0371 - 0.08 / 128, "locked end below the threshold by under one step");
    check::that(edge.unlocked >= 0.0371 && edge.unlocked - edge.locked <= 0.08 / 128 + 1e-15, "bracket of one step");
    check::that(edge.trials == 7 && calls == 7, "seven trials");
}

TEST_CASE("edge search: lower edge with negative offsets") {
    const auto edge = search_edge([](double offset) { return offset > -0.0412; }, 0.0, -0.08, 7);
    check::that(edge.locked > -0.0412 && edge.locked < -0.0412 + 0.08 / 128, "locked end above the threshold by under one step");
    check::that(edge.unlocked <= -0.0412, "unlocked end beyond it");
}

TEST_CASE("edge search: a range past the bracket widens it") {
    const auto edge = search_edge([](double offset) { return offset < 0.1; }, 0.0, 0.08, 7);
    check::that(edge.locked < 0.1 && edge.locked >= 0.1 - 0.08 / 128 - 1e-12, "edge found in the widened bracket");
    check::that(edge.trials == 15, "seven halvings, the outer trial and seven more");
    check::throws([] { search_edge([](double) { return true; }, 0.0, 0.08, 7, 2); }, "a range past every widening");
}

TEST_CASE("edge search: garbled input fails") {
    const auto locks = [](double offset) { return offset < 0.03; };
    check::throws([&] { search_edge(locks, NAN, 0.08, 7); }, "inner not a number");
    check::throws([&] { search_edge(locks, 0.0, 0.0, 7); }, "empty bracket");
    check::throws([&] { search_edge(locks, 0.0, 0.08, 0); }, "no halvings");
}
