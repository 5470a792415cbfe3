#include "report/pending.h"

#include <gtest/gtest.h>

using namespace eracm::report;

TEST(Pending, ReadsRowsAndSkipsComments) {
  const auto rows = parse_pending(
      "# open items\n\n"
      "eracm:liberty:BUFx4_ASAP7_75t_R/tt/present  left out, 7.1 percent over the bound\n"
      "eracm-plan:cell:INVx1_ASAP7_75t_L/tt  not built yet in this release\n"
      "eracm-plan:gmid  not built yet\n",
      "case");
  ASSERT_EQ(rows.size(), 3u);
  EXPECT_EQ(rows[0].name, "eracm");
  EXPECT_EQ(rows[0].check, "liberty");
  EXPECT_EQ(rows[0].item, "BUFx4_ASAP7_75t_R/tt/present");
  EXPECT_EQ(rows[0].line, 3u);
  EXPECT_EQ(rows[1].reason, "not built yet in this release");
}

TEST(Pending, AccuracyChecksAreNamed) {
  const auto rows = parse_pending(
      "eracm:arcs:NAND3xp33_ASAP7_75t_R/* misses by six percent\n"
      "eracm:reference  median above the bound\n"
      "eracm:spec:path_error  timed paths miss here\n"
      "*:arcs  every configuration misses here\n"
      "eracm:liberty:NAND3xp33_ASAP7_75t_R/tt/present  left out with its error\n"
      "eracm:faults:n_forced_to_one  shift below the bound\n"
      "eracm-plan:paths  not built yet in this release\n"
      "other:arcs  another configuration's own row\n",
      "case");
  ASSERT_EQ(rows.size(), 8u);
  const bool expected[] = {true, true, true, true, false, false, false, false};
  for (std::size_t at = 0; at < rows.size(); ++at) {
    EXPECT_EQ(names_accuracy_check(rows[at], "eracm"), expected[at]) << rows[at].key;
  }
}

TEST(Pending, GarbledRowsFail) {
  EXPECT_THROW(parse_pending("eracm  no check named here\n", "case"), PendingError);
  EXPECT_THROW(parse_pending("eracm::item  empty check named here\n", "case"), PendingError);
  EXPECT_THROW(parse_pending("eracm:arcs two words\n", "case"), PendingError);
  EXPECT_THROW(read_pending(ERACM_SOURCE_DIR "/tests/cases/pending/missing"), PendingError);
}
