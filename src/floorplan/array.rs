use std::fmt;

use crate::geometry::Rect;
use crate::kit::rules;

// Cuts sit at twice the TopVia1 space, which leaves room for the TopMetal1 enclosure of each cut.
pub const CUT_SPACE: i64 = 2 * rules::TV1_B_SPACE;
pub const CUT_PITCH: i64 = rules::TV1_A_SIZE + CUT_SPACE;

/// Lower edges of a centred row of Vmim or TopVia1 cuts between low and high, each at least
/// `enclosure` inside them.
pub fn cut_row(low: i64, high: i64, enclosure: i64) -> Vec<i64> {
    let usable = high - low - 2 * enclosure;
    let count = (usable + CUT_SPACE) / CUT_PITCH;
    let span = count * CUT_PITCH - CUT_SPACE;
    let first = rules::snap_down(low + (high - low - span) / 2);
    (0..count).map(|index| first + index * CUT_PITCH).collect()
}

/// The TopMetal1 pad over the Vmim cuts of a unit whose MIM lower-left corner is at (x, y).
pub fn unit_pad(x: i64, y: i64, side: i64) -> Rect {
    let columns = cut_row(x, x + side, rules::MIM_D_VIA_ENCLOSURE);
    let rows = cut_row(y, y + side, rules::MIM_D_VIA_ENCLOSURE);
    let (first_x, last_x) = (columns[0], columns[columns.len() - 1] + rules::TV1_A_SIZE);
    let (first_y, last_y) = (rows[0], rows[rows.len() - 1] + rules::TV1_A_SIZE);
    let enclosed = Rect::new(first_x, first_y, last_x, last_y).grow(rules::TV1_D_TOPMETAL1_ENCLOSURE);
    let (centre_x, centre_y) = enclosed.centre();
    let pad_side = enclosed.width().max(rules::TM1_A_WIDTH);
    Rect::centred(centre_x, centre_y, pad_side, pad_side)
}

pub const CELL_NAME: &str = "preamp_caps";

pub const TOP_NET: &str = "INM";
pub const CI_NET: &str = "IN";
pub const CF_NET: &str = "OUT";
pub const GROUND_NET: &str = "VSS";

/// Space between neighbouring MIM units. Bottom plates of different nets face each other
/// across it, so it holds two Metal5 enclosures of MIM and the wide-metal space.
pub fn unit_space() -> i64 {
    (2 * rules::MIM_C_METAL5_ENCLOSURE + rules::M5_F_WIDE_SPACE).max(rules::MIM_B_SPACE)
}

/// Width of a row of `sites` bottom plates at the array's pitch, from the first plate edge to the last.
pub fn plate_span(sites: usize, side: i64) -> i64 {
    sites as i64 * (side + unit_space()) - unit_space() + 2 * rules::MIM_C_METAL5_ENCLOSURE
}

/// Lower edge of the MIM of the unit in a row or column.
pub fn site_origin(index: usize, side: i64) -> i64 {
    index as i64 * (side + unit_space())
}

/// Bottom plates of a square array whose south-west unit has its MIM corner at the origin.
pub fn plate_bounds(sites: usize, side: i64) -> Rect {
    let enclosure = rules::MIM_C_METAL5_ENCLOSURE;
    let far = plate_span(sites, side) - enclosure;
    Rect::new(-enclosure, -enclosure, far, far)
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Role {
    Cf,
    Ci,
    Dummy,
}

impl Role {
    pub fn top_net(self) -> &'static str {
        match self {
            Role::Cf | Role::Ci => TOP_NET,
            Role::Dummy => GROUND_NET,
        }
    }

    pub fn bottom_net(self) -> &'static str {
        match self {
            Role::Cf => CF_NET,
            Role::Ci => CI_NET,
            Role::Dummy => GROUND_NET,
        }
    }
}

#[derive(Debug, PartialEq)]
pub enum LayoutError {
    OddCounts { cf: u32, ci: u32 },
    Unroutable(String),
    Short(String),
}

impl fmt::Display for LayoutError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            LayoutError::OddCounts { cf, ci } => write!(
                formatter,
                "Cf of {cf} and Ci of {ci} units are both odd, but only the centre site stands alone \
                 in a common-centroid array"
            ),
            LayoutError::Unroutable(reason) => write!(formatter, "array cannot be routed: {reason}"),
            LayoutError::Short(reason) => write!(formatter, "tiler drew a short: {reason}"),
        }
    }
}

impl std::error::Error for LayoutError {}

/// Site roles of the whole array, ring included. Row 0 is the south row.
#[derive(Clone, Debug, PartialEq)]
pub struct Floorplan {
    pub side: usize,
    roles: Vec<Role>,
}

impl Floorplan {
    /// Fills the inner sites by distance from the centre, Cf first, in pairs that mirror
    /// through the centre, so that both groups share one centroid. The ring is all dummies.
    pub fn new(cf: u32, ci: u32) -> Result<Floorplan, LayoutError> {
        let odd_groups = [cf, ci].iter().filter(|count| *count % 2 == 1).count();
        if odd_groups > 1 {
            return Err(LayoutError::OddCounts { cf, ci });
        }
        let total = (cf + ci) as usize;
        let mut inner = 1;
        loop {
            // An odd group takes the centre site. With no odd group an odd array would leave the
            // centre as a dummy that no path ties to the ring, so the array is then even.
            let has_centre = inner % 2 == 1;
            if has_centre == (odd_groups == 1) && inner * inner >= total {
                break;
            }
            inner += 1;
        }

        // Offsets from the centre in half sites, so that an even array has whole numbers too.
        let offset = |index: usize| 2 * index as i64 - (inner as i64 - 1);
        let mut order: Vec<(usize, usize)> = (0..inner)
            .flat_map(|row| (0..inner).map(move |column| (row, column)))
            .collect();
        order.sort_by_key(|&(row, column)| {
            let (u, v) = (offset(column), offset(row));
            (u * u + v * v, v, u)
        });

        let centre = (inner % 2 == 1).then_some((inner / 2, inner / 2));
        let mut pairs = Vec::new();
        let mut paired = vec![false; inner * inner];
        for &(row, column) in &order {
            if Some((row, column)) == centre || paired[row * inner + column] {
                continue;
            }
            let mirror = (inner - 1 - row, inner - 1 - column);
            paired[row * inner + column] = true;
            paired[mirror.0 * inner + mirror.1] = true;
            pairs.push([(row, column), mirror]);
        }

        let mut inner_roles = vec![Role::Dummy; inner * inner];
        let mut next_pair = pairs.into_iter();
        for (role, count) in [(Role::Cf, cf), (Role::Ci, ci)] {
            let mut left = count;
            if left % 2 == 1 {
                let (row, column) = centre.expect("an odd group always has a centre site");
                inner_roles[row * inner + column] = role;
                left -= 1;
            }
            for _ in 0..left / 2 {
                let pair = next_pair.next().expect("array sized for every pair");
                for (row, column) in pair {
                    inner_roles[row * inner + column] = role;
                }
            }
        }

        let side = inner + 2;
        let mut roles = vec![Role::Dummy; side * side];
        for row in 0..inner {
            for column in 0..inner {
                roles[(row + 1) * side + column + 1] = inner_roles[row * inner + column];
            }
        }
        Ok(Floorplan { side, roles })
    }

    pub fn role(&self, row: usize, column: usize) -> Role {
        self.roles[row * self.side + column]
    }

    pub fn is_ring(&self, row: usize, column: usize) -> bool {
        row == 0 || column == 0 || row == self.side - 1 || column == self.side - 1
    }

    pub fn count(&self, role: Role) -> usize {
        self.roles.iter().filter(|site| **site == role).count()
    }

    /// Centroid of a group in sites, measured from the centre of the array.
    pub fn centroid(&self, role: Role) -> (f64, f64) {
        let centre = (self.side as f64 - 1.0) / 2.0;
        let (mut sum_x, mut sum_y, mut count) = (0.0, 0.0, 0.0);
        for row in 0..self.side {
            for column in 0..self.side {
                if self.role(row, column) == role {
                    sum_x += column as f64 - centre;
                    sum_y += row as f64 - centre;
                    count += 1.0;
                }
            }
        }
        (sum_x / count, sum_y / count)
    }

    pub fn sites(&self) -> impl Iterator<Item = (usize, usize)> + '_ {
        (0..self.side).flat_map(move |row| (0..self.side).map(move |column| (row, column)))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn default_array_is_thirteen_sites_with_cf_at_the_centre() {
        let plan = Floorplan::new(1, 100).unwrap();
        assert_eq!(plan.side, 13);
        assert_eq!(plan.role(6, 6), Role::Cf);
        assert_eq!(plan.count(Role::Cf), 1);
        assert_eq!(plan.count(Role::Ci), 100);
        assert_eq!(plan.count(Role::Dummy), 68);
        assert_eq!(plan.centroid(Role::Ci), (0.0, 0.0));
    }

    #[test]
    fn ring_is_all_dummies() {
        let plan = Floorplan::new(1, 100).unwrap();
        for row in 0..plan.side {
            for column in 0..plan.side {
                if plan.is_ring(row, column) {
                    assert_eq!(plan.role(row, column), Role::Dummy);
                }
            }
        }
    }

    #[test]
    fn even_groups_share_the_centroid() {
        for (cf, ci) in [(2, 100), (2, 6), (4, 96), (1, 8), (3, 12)] {
            let plan = Floorplan::new(cf, ci).unwrap();
            assert_eq!(plan.count(Role::Cf), cf as usize);
            assert_eq!(plan.count(Role::Ci), ci as usize);
            for role in [Role::Cf, Role::Ci] {
                let (x, y) = plan.centroid(role);
                assert!(x.abs() < 1e-12 && y.abs() < 1e-12, "{cf} {ci} {role:?} at {x} {y}");
            }
        }
    }

    #[test]
    fn two_odd_groups_are_refused() {
        assert_eq!(Floorplan::new(1, 3), Err(LayoutError::OddCounts { cf: 1, ci: 3 }));
    }

    #[test]
    fn one_more_unit_grows_the_array() {
        assert_eq!(Floorplan::new(1, 120).unwrap().side, 13);
        assert_eq!(Floorplan::new(1, 122).unwrap().side, 15);
        assert_eq!(Floorplan::new(2, 98).unwrap().side, 12);
        assert_eq!(Floorplan::new(2, 100).unwrap().side, 14);
    }

    #[test]
    fn unit_space_holds_the_rules() {
        assert!(unit_space() >= rules::MIM_B_SPACE);
        assert!(unit_space() - 2 * rules::MIM_C_METAL5_ENCLOSURE >= rules::M5_F_WIDE_SPACE);
    }
}
