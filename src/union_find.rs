pub struct UnionFind {
    parent: Vec<usize>,
}

impl UnionFind {
    pub fn new(size: usize) -> Self {
        UnionFind {
            parent: (0..size).collect(),
        }
    }

    pub fn find(&mut self, item: usize) -> usize {
        let mut root = item;
        while self.parent[root] != root {
            root = self.parent[root];
        }
        let mut walk = item;
        while self.parent[walk] != root {
            let next = self.parent[walk];
            self.parent[walk] = root;
            walk = next;
        }
        root
    }

    pub fn join(&mut self, first: usize, second: usize) {
        let (first_root, second_root) = (self.find(first), self.find(second));
        if first_root != second_root {
            self.parent[first_root.max(second_root)] = first_root.min(second_root);
        }
    }
}
